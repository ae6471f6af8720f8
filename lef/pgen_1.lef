VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pgen_1
  CLASS CORE ;
  FOREIGN pgen_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detenta_12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.535500 ;
    PORT
      LAYER met1 ;
        RECT 0.575 1.600 0.805 1.675 ;
        RECT 9.945 1.600 10.175 1.675 ;
        RECT 0.575 1.460 10.175 1.600 ;
        RECT 0.575 1.385 0.805 1.460 ;
        RECT 9.945 1.385 10.175 1.460 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 9.175 0.790 10.655 1.000 ;
        RECT 0.005 0.110 10.655 0.790 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 11.230 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 11.040 4.320 ;
    END
  END VPWR
  PIN PCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.823200 ;
    PORT
      LAYER li1 ;
        RECT 7.995 2.635 8.165 3.820 ;
        RECT 8.855 2.635 9.025 3.820 ;
        RECT 7.995 2.465 9.025 2.635 ;
        RECT 7.995 0.955 8.165 2.465 ;
        RECT 7.995 0.785 9.025 0.955 ;
        RECT 7.995 0.285 8.165 0.785 ;
        RECT 8.855 0.285 9.025 0.785 ;
    END
  END PCLK
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 11.040 4.165 ;
        RECT 0.175 0.935 0.345 3.820 ;
        RECT 0.605 3.740 0.775 3.995 ;
        RECT 0.525 2.890 0.855 3.740 ;
        RECT 0.605 1.365 0.775 2.635 ;
        RECT 1.000 0.935 1.170 2.375 ;
        RECT 0.175 0.765 1.170 0.935 ;
        RECT 1.395 1.695 1.565 3.820 ;
        RECT 1.395 1.365 1.745 1.695 ;
        RECT 0.175 0.285 0.345 0.765 ;
        RECT 0.885 0.365 1.215 0.535 ;
        RECT 0.965 0.085 1.135 0.365 ;
        RECT 1.395 0.285 1.565 1.365 ;
        RECT 1.915 0.935 2.085 3.820 ;
        RECT 2.345 3.740 2.515 3.995 ;
        RECT 2.265 2.890 2.595 3.740 ;
        RECT 2.740 0.935 2.910 2.375 ;
        RECT 1.915 0.765 2.910 0.935 ;
        RECT 3.135 1.695 3.305 3.820 ;
        RECT 3.135 1.365 3.485 1.695 ;
        RECT 1.915 0.285 2.085 0.765 ;
        RECT 2.625 0.365 2.955 0.535 ;
        RECT 2.705 0.085 2.875 0.365 ;
        RECT 3.135 0.285 3.305 1.365 ;
        RECT 3.655 0.935 3.825 3.820 ;
        RECT 4.085 3.740 4.255 3.995 ;
        RECT 4.005 2.890 4.335 3.740 ;
        RECT 4.480 0.935 4.650 2.375 ;
        RECT 3.655 0.765 4.650 0.935 ;
        RECT 4.875 1.695 5.045 3.820 ;
        RECT 4.875 1.365 5.225 1.695 ;
        RECT 3.655 0.285 3.825 0.765 ;
        RECT 4.365 0.365 4.695 0.535 ;
        RECT 4.445 0.085 4.615 0.365 ;
        RECT 4.875 0.285 5.045 1.365 ;
        RECT 5.395 0.935 5.565 3.820 ;
        RECT 5.825 3.740 5.995 3.995 ;
        RECT 5.745 2.890 6.075 3.740 ;
        RECT 6.220 0.935 6.390 2.375 ;
        RECT 5.395 0.765 6.390 0.935 ;
        RECT 6.615 1.695 6.785 3.820 ;
        RECT 6.615 1.365 6.965 1.695 ;
        RECT 5.395 0.285 5.565 0.765 ;
        RECT 6.105 0.365 6.435 0.535 ;
        RECT 6.185 0.085 6.355 0.365 ;
        RECT 6.615 0.285 6.785 1.365 ;
        RECT 7.135 0.285 7.305 3.820 ;
        RECT 7.565 3.740 7.735 3.995 ;
        RECT 8.425 3.740 8.595 3.995 ;
        RECT 9.285 3.740 9.455 3.995 ;
        RECT 7.485 2.890 7.815 3.740 ;
        RECT 8.345 2.890 8.675 3.740 ;
        RECT 9.205 2.890 9.535 3.740 ;
        RECT 9.760 2.295 9.930 3.820 ;
        RECT 10.315 3.740 10.485 3.995 ;
        RECT 10.235 2.890 10.565 3.740 ;
        RECT 8.345 2.125 10.485 2.295 ;
        RECT 9.465 1.785 9.795 1.955 ;
        RECT 9.975 1.025 10.145 1.615 ;
        RECT 7.485 0.365 7.815 0.535 ;
        RECT 8.345 0.365 8.675 0.535 ;
        RECT 9.205 0.365 9.535 0.535 ;
        RECT 10.315 0.390 10.485 2.125 ;
        RECT 7.565 0.085 7.735 0.365 ;
        RECT 8.425 0.085 8.595 0.365 ;
        RECT 9.285 0.085 9.455 0.365 ;
        RECT 0.000 -0.085 11.040 0.085 ;
      LAYER met1 ;
        RECT 7.075 1.940 7.365 1.985 ;
        RECT 9.485 1.940 9.775 1.985 ;
        RECT 7.075 1.800 9.775 1.940 ;
        RECT 7.075 1.755 7.365 1.800 ;
        RECT 9.485 1.755 9.775 1.800 ;
  END
END pgen_1
END LIBRARY

