VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vireo_demo ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 11000 ) ;
ROW row_0 vireo_dh 0 1680 N DO 10 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
    - lane_buf_1 vireo_mcml_buf_1 + PLACED ( 960 1680 ) N ;
END COMPONENTS
END DESIGN
