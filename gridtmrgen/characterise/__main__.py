# Characterisation of every cell, or of the cells named
import sys

from . import main

sys.exit(main())
