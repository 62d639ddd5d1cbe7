# Copy 1 sits in the flipped row above copy 0, so its P+ faces copy 0's P+ across the shared NWell.
VERSION 5.8 ;
DESIGN caseblock ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 9 ;
    - lock_gd0 gg + FIXED ( 0 0 ) N ;
    - lock_ff0 ff + FIXED ( 4000 0 ) N ;
    - lock_gc0 gg + FIXED ( 8000 0 ) N ;
    - lock_gd1 gg + FIXED ( 0 5880 ) FS ;
    - lock_ff1 ff + FIXED ( 4000 5880 ) FS ;
    - lock_gc1 gg + FIXED ( 8000 5880 ) FS ;
    - lock_gd2 gg + FIXED ( 40000 0 ) N ;
    - lock_ff2 ff + FIXED ( 44000 0 ) N ;
    - lock_gc2 gg + FIXED ( 48000 0 ) N ;
END COMPONENTS
END DESIGN
