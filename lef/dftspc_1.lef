VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dftspc_1
  CLASS CORE ;
  FOREIGN dftspc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detenta_12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        RECT 1.275 1.955 1.445 2.035 ;
        RECT 1.065 1.785 1.445 1.955 ;
        RECT 1.275 1.705 1.445 1.785 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.535500 ;
    PORT
      LAYER met1 ;
        RECT 1.725 2.040 1.955 2.115 ;
        RECT 1.725 1.900 2.940 2.040 ;
        RECT 1.725 1.825 1.955 1.900 ;
        RECT 2.800 1.260 2.940 1.900 ;
        RECT 3.105 1.260 3.335 1.335 ;
        RECT 2.800 1.120 3.335 1.260 ;
        RECT 3.105 1.045 3.335 1.120 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.380 0.790 3.690 1.000 ;
        RECT 0.040 0.110 5.975 0.790 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 6.170 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.389550 ;
    PORT
      LAYER met1 ;
        RECT 5.605 1.385 5.835 1.675 ;
        RECT 5.650 0.995 5.790 1.385 ;
        RECT 5.605 0.705 5.835 0.995 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 5.980 4.165 ;
        RECT 0.085 3.465 0.380 3.795 ;
        RECT 0.640 3.715 0.810 3.995 ;
        RECT 0.560 3.545 0.890 3.715 ;
        RECT 0.085 1.535 0.255 3.465 ;
        RECT 2.185 3.295 2.355 3.795 ;
        RECT 2.830 3.715 3.000 3.995 ;
        RECT 2.750 3.545 3.080 3.715 ;
        RECT 0.425 3.125 2.355 3.295 ;
        RECT 0.425 1.705 0.595 3.125 ;
        RECT 1.755 1.885 1.925 2.375 ;
        RECT 2.185 1.695 2.355 3.125 ;
        RECT 3.350 2.980 3.520 3.795 ;
        RECT 3.825 3.715 3.995 3.995 ;
        RECT 3.745 3.545 4.075 3.715 ;
        RECT 4.755 3.150 4.925 3.795 ;
        RECT 5.205 3.740 5.375 3.995 ;
        RECT 2.615 2.810 4.955 2.980 ;
        RECT 5.125 2.890 5.455 3.740 ;
        RECT 2.615 2.295 2.785 2.810 ;
        RECT 4.785 2.375 4.955 2.810 ;
        RECT 2.615 2.045 2.910 2.295 ;
        RECT 3.135 2.045 3.305 2.375 ;
        RECT 0.085 1.365 0.685 1.535 ;
        RECT 0.085 0.615 0.255 1.365 ;
        RECT 0.855 1.195 1.025 1.355 ;
        RECT 0.855 1.025 1.585 1.195 ;
        RECT 1.755 1.025 1.925 1.615 ;
        RECT 2.185 1.525 2.570 1.695 ;
        RECT 2.400 1.365 2.570 1.525 ;
        RECT 2.740 1.195 2.910 2.045 ;
        RECT 2.095 1.025 2.910 1.195 ;
        RECT 3.135 1.195 3.305 1.355 ;
        RECT 3.825 1.195 3.995 2.375 ;
        RECT 4.785 2.205 5.160 2.375 ;
        RECT 4.990 2.045 5.160 2.205 ;
        RECT 5.635 1.615 5.805 3.820 ;
        RECT 4.435 1.445 5.805 1.615 ;
        RECT 3.135 1.025 3.995 1.195 ;
        RECT 4.300 1.105 5.670 1.275 ;
        RECT 0.085 0.285 0.380 0.615 ;
        RECT 1.060 0.595 1.685 0.765 ;
        RECT 0.560 0.365 0.890 0.535 ;
        RECT 0.640 0.085 0.810 0.365 ;
        RECT 1.515 0.285 1.685 0.595 ;
        RECT 1.970 0.285 2.140 0.615 ;
        RECT 2.400 0.285 2.570 1.025 ;
        RECT 2.920 0.285 3.090 0.615 ;
        RECT 3.270 0.365 3.600 0.535 ;
        RECT 3.350 0.085 3.520 0.365 ;
        RECT 3.870 0.285 4.040 0.615 ;
        RECT 4.300 0.285 4.470 1.105 ;
        RECT 4.755 0.285 4.925 0.615 ;
        RECT 5.125 0.365 5.455 0.535 ;
        RECT 5.205 0.085 5.375 0.365 ;
        RECT 5.635 0.285 5.805 0.935 ;
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 4.725 3.090 4.955 3.380 ;
        RECT 2.155 2.660 2.385 2.735 ;
        RECT 2.155 2.520 3.290 2.660 ;
        RECT 2.155 2.445 2.385 2.520 ;
        RECT 3.150 2.355 3.290 2.520 ;
        RECT 3.105 2.065 3.335 2.355 ;
        RECT 0.205 1.740 0.625 2.030 ;
        RECT 0.205 0.750 0.345 1.740 ;
        RECT 1.725 1.600 1.955 1.675 ;
        RECT 0.530 1.595 1.955 1.600 ;
        RECT 0.485 1.460 1.955 1.595 ;
        RECT 0.485 1.305 0.715 1.460 ;
        RECT 1.725 1.385 1.955 1.460 ;
        RECT 4.770 1.335 4.910 3.090 ;
        RECT 1.385 1.180 1.615 1.255 ;
        RECT 2.065 1.180 2.295 1.255 ;
        RECT 1.385 1.040 2.295 1.180 ;
        RECT 4.725 1.045 4.955 1.335 ;
        RECT 1.385 0.965 1.615 1.040 ;
        RECT 2.065 0.965 2.295 1.040 ;
        RECT 1.030 0.750 1.260 0.825 ;
        RECT 0.205 0.610 1.260 0.750 ;
        RECT 1.030 0.535 1.260 0.610 ;
        RECT 1.910 0.600 2.200 0.645 ;
        RECT 2.860 0.600 3.150 0.645 ;
        RECT 1.910 0.460 3.150 0.600 ;
        RECT 1.910 0.415 2.200 0.460 ;
        RECT 2.860 0.415 3.150 0.460 ;
        RECT 3.810 0.600 4.100 0.645 ;
        RECT 4.695 0.600 4.985 0.645 ;
        RECT 3.810 0.460 4.985 0.600 ;
        RECT 3.810 0.415 4.100 0.460 ;
        RECT 4.695 0.415 4.985 0.460 ;
  END
END dftspc_1
END LIBRARY

