# Case of the block tap test: a tap with no position
VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 amber_a8t 0 0 N DO 200 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
    - TAP_0_0 tap + SOURCE DIST + FIXED ;
END COMPONENTS
