VERSION 5.8 ;

LAYER Metal1
  TYPE ROUTING ;
END Metal1

END LIBRARY
