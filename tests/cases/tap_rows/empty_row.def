# Case of the block tap test: the second row has no tap
VERSION 5.8 ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 amber_a8t 0 0 N DO 200 BY 1 STEP 480 0 ;
ROW ROW_1 amber_a8t 0 3360 FS DO 200 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - TAP_0_0 tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_0_1 tap + SOURCE DIST + FIXED ( 38080 0 ) N ;
    - TAP_0_2 tap + SOURCE DIST + FIXED ( 57600 0 ) N ;
    - TAP_0_3 tap + SOURCE DIST + FIXED ( 95040 0 ) N ;
    - lane_0 inv_x1 + SOURCE DIST + FIXED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
