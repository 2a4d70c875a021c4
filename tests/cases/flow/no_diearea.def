VERSION 5.8 ;
DESIGN unmurk_ctrl ;
END DESIGN
