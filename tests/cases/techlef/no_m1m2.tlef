VERSION 5.7 ;

LAYER met1
  TYPE ROUTING ;
  SPACING 0.14 ;
END met1

LAYER met2
  TYPE ROUTING ;
  SPACING 0.14 ;
END met2

VIA L1M1_PR DEFAULT
  LAYER mcon ;
  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
  RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR

END LIBRARY
