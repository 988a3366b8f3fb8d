# Case of the block tap test: the rows and taps of arbiter_bank routed with the doubled tap distance of
# tests/faults/tap_distance_doubled.patch, where the inner row keeps only its end taps
VERSION 5.8 ;
DESIGN arbiter_bank ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 amber_a8t 4320 6720 N DO 153 BY 1 STEP 480 0 ;
ROW ROW_1 amber_a8t 4320 10080 FS DO 153 BY 1 STEP 480 0 ;
ROW ROW_2 amber_a8t 4320 13440 N DO 153 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - PHY_EDGE_ROW_0_Left_3 tap + SOURCE DIST + FIXED ( 4320 6720 ) N ;
    - PHY_EDGE_ROW_0_Right_0 tap + SOURCE DIST + FIXED ( 76800 6720 ) FN ;
    - PHY_EDGE_ROW_1_Left_4 tap + SOURCE DIST + FIXED ( 4320 10080 ) FS ;
    - PHY_EDGE_ROW_1_Right_1 tap + SOURCE DIST + FIXED ( 76800 10080 ) S ;
    - PHY_EDGE_ROW_2_Left_5 tap + SOURCE DIST + FIXED ( 4320 13440 ) N ;
    - PHY_EDGE_ROW_2_Right_2 tap + SOURCE DIST + FIXED ( 76800 13440 ) FN ;
    - TAP_TAPCELL_ROW_0_6 tap + SOURCE DIST + FIXED ( 41760 6720 ) N ;
    - TAP_TAPCELL_ROW_2_7 tap + SOURCE DIST + FIXED ( 41760 13440 ) N ;
END COMPONENTS
END DESIGN
