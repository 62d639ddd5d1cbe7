# Build of every cell, or of the cells named
import sys

from .layout.build import main

sys.exit(main())
