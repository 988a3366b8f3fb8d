# Case of the block tap test: no rows
VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
    - TAP_0_0 tap + SOURCE DIST + FIXED ( 0 0 ) N ;
END COMPONENTS
