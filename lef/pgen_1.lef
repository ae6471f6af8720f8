VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pgen_1
  CLASS CORE ;
  FOREIGN pgen_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detenta_12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.693000 ;
    PORT
      LAYER met1 ;
        RECT 0.575 1.600 0.805 1.675 ;
        RECT 11.485 1.600 11.715 1.675 ;
        RECT 0.575 1.460 11.715 1.600 ;
        RECT 0.575 1.385 0.805 1.460 ;
        RECT 11.485 1.385 11.715 1.460 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 10.715 0.790 12.195 1.000 ;
        RECT 0.005 0.110 12.195 0.790 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 12.610 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 12.420 4.320 ;
    END
  END VPWR
  PIN PCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.823200 ;
    PORT
      LAYER li1 ;
        RECT 9.535 2.635 9.705 3.820 ;
        RECT 10.395 2.635 10.565 3.820 ;
        RECT 9.215 2.465 10.565 2.635 ;
        RECT 9.535 0.955 9.705 2.465 ;
        RECT 9.535 0.785 10.565 0.955 ;
        RECT 9.535 0.285 9.705 0.785 ;
        RECT 10.395 0.285 10.565 0.785 ;
    END
  END PCLK
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 12.420 4.165 ;
        RECT 0.175 1.275 0.345 3.820 ;
        RECT 0.965 3.740 1.135 3.995 ;
        RECT 0.885 2.890 1.215 3.740 ;
        RECT 0.605 1.445 0.775 2.635 ;
        RECT 1.755 1.695 1.925 3.820 ;
        RECT 1.360 1.275 1.530 1.695 ;
        RECT 0.175 1.105 1.530 1.275 ;
        RECT 1.755 1.365 2.130 1.695 ;
        RECT 0.175 0.285 0.345 1.105 ;
        RECT 0.885 0.365 1.215 0.535 ;
        RECT 0.965 0.085 1.135 0.365 ;
        RECT 1.755 0.285 1.925 1.365 ;
        RECT 2.300 1.275 2.470 3.820 ;
        RECT 3.090 3.740 3.260 3.995 ;
        RECT 3.010 2.890 3.340 3.740 ;
        RECT 3.880 1.695 4.050 3.820 ;
        RECT 3.485 1.275 3.655 1.695 ;
        RECT 2.300 1.105 3.655 1.275 ;
        RECT 3.880 1.365 4.255 1.695 ;
        RECT 2.300 0.285 2.470 1.105 ;
        RECT 3.010 0.365 3.340 0.535 ;
        RECT 3.090 0.085 3.260 0.365 ;
        RECT 3.880 0.285 4.050 1.365 ;
        RECT 4.425 1.275 4.595 3.820 ;
        RECT 5.215 3.740 5.385 3.995 ;
        RECT 5.135 2.890 5.465 3.740 ;
        RECT 6.005 1.695 6.175 3.820 ;
        RECT 5.610 1.275 5.780 1.695 ;
        RECT 4.425 1.105 5.780 1.275 ;
        RECT 6.005 1.365 6.380 1.695 ;
        RECT 4.425 0.285 4.595 1.105 ;
        RECT 5.135 0.365 5.465 0.535 ;
        RECT 5.215 0.085 5.385 0.365 ;
        RECT 6.005 0.285 6.175 1.365 ;
        RECT 6.550 1.275 6.720 3.820 ;
        RECT 7.340 3.740 7.510 3.995 ;
        RECT 7.260 2.890 7.590 3.740 ;
        RECT 8.130 1.695 8.300 3.820 ;
        RECT 7.735 1.275 7.905 1.695 ;
        RECT 6.550 1.105 7.905 1.275 ;
        RECT 8.130 1.365 8.505 1.695 ;
        RECT 6.550 0.285 6.720 1.105 ;
        RECT 7.260 0.365 7.590 0.535 ;
        RECT 7.340 0.085 7.510 0.365 ;
        RECT 8.130 0.285 8.300 1.365 ;
        RECT 8.675 0.285 8.845 3.820 ;
        RECT 9.105 3.740 9.275 3.995 ;
        RECT 9.965 3.740 10.135 3.995 ;
        RECT 10.825 3.740 10.995 3.995 ;
        RECT 9.025 2.890 9.355 3.740 ;
        RECT 9.885 2.890 10.215 3.740 ;
        RECT 10.745 2.890 11.075 3.740 ;
        RECT 11.300 2.295 11.470 3.820 ;
        RECT 11.855 3.740 12.025 3.995 ;
        RECT 11.775 2.890 12.105 3.740 ;
        RECT 9.885 2.125 12.025 2.295 ;
        RECT 11.005 1.785 11.335 1.955 ;
        RECT 11.515 1.025 11.685 1.615 ;
        RECT 9.025 0.365 9.355 0.535 ;
        RECT 9.885 0.365 10.215 0.535 ;
        RECT 10.745 0.365 11.075 0.535 ;
        RECT 11.855 0.390 12.025 2.125 ;
        RECT 9.105 0.085 9.275 0.365 ;
        RECT 9.965 0.085 10.135 0.365 ;
        RECT 10.825 0.085 10.995 0.365 ;
        RECT 0.000 -0.085 12.420 0.085 ;
      LAYER met1 ;
        RECT 8.615 1.940 8.905 1.985 ;
        RECT 11.025 1.940 11.315 1.985 ;
        RECT 8.615 1.800 11.315 1.940 ;
        RECT 8.615 1.755 8.905 1.800 ;
        RECT 11.025 1.755 11.315 1.800 ;
  END
END pgen_1
END LIBRARY

