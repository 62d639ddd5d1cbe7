# Three lock copies in one row, each a flip-flop and two guard gates; copies 1 and 2 are 6.0 and 5.5 um apart.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN caseblock ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 12000 ) ;
COMPONENTS 10 ;
    - lock_gd2 gg + FIXED ( 34700 0 ) N ;
    - lock_ff2 ff + FIXED ( 38700 0 ) N ;
    - lock_gc2 gg + FIXED ( 42700 0 ) N ;
    - lock_gd0 gg + FIXED ( 0 0 ) N ;
    - lock_ff0 ff + FIXED ( 4000 0 ) N ;
    - lock_gc0 gg + FIXED ( 8000 0 ) N ;
    - lock_gd1 gg + FIXED ( 17600 0 ) N ;
    - lock_ff1 ff + FIXED ( 21600 0 ) N ;
    - lock_gc1 gg + FIXED ( 25600 0 ) N ;
    - other ff + PLACED ( 29600 0 ) N ;
END COMPONENTS
END DESIGN
