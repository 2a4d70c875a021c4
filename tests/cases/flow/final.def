VERSION 5.8 ;
DESIGN unmurk_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 57240 28620 ) ;
END DESIGN
