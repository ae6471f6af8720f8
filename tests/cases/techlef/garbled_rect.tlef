VERSION 5.7 ;

LAYER met1
  TYPE ROUTING ;
  SPACING 0.14 ;
END met1

VIA M1M2_PR DEFAULT
  LAYER met1 ;
  RECT -0.16 -0.13 0.16 zero ;
END M1M2_PR

END LIBRARY
