VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO pgen_1
  CLASS CORE ;
  FOREIGN pgen_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detenta_12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.535500 ;
    PORT
      LAYER met1 ;
        RECT 0.575 1.600 0.805 1.675 ;
        RECT 8.205 1.600 8.435 1.675 ;
        RECT 0.575 1.460 8.435 1.600 ;
        RECT 0.575 1.385 0.805 1.460 ;
        RECT 8.205 1.385 8.435 1.460 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 7.435 0.790 8.915 1.000 ;
        RECT 0.005 0.110 8.915 0.790 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 9.390 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 9.200 4.320 ;
    END
  END VPWR
  PIN PCLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.823200 ;
    PORT
      LAYER li1 ;
        RECT 6.255 2.635 6.425 3.820 ;
        RECT 7.115 2.635 7.285 3.820 ;
        RECT 6.055 2.465 7.285 2.635 ;
        RECT 6.255 0.955 6.425 2.465 ;
        RECT 6.255 0.785 7.285 0.955 ;
        RECT 6.255 0.285 6.425 0.785 ;
        RECT 7.115 0.285 7.285 0.785 ;
    END
  END PCLK
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 9.200 4.165 ;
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
        RECT 5.395 0.285 5.565 3.820 ;
        RECT 5.825 3.740 5.995 3.995 ;
        RECT 6.685 3.740 6.855 3.995 ;
        RECT 7.545 3.740 7.715 3.995 ;
        RECT 5.745 2.890 6.075 3.740 ;
        RECT 6.605 2.890 6.935 3.740 ;
        RECT 7.465 2.890 7.795 3.740 ;
        RECT 8.020 2.295 8.190 3.820 ;
        RECT 8.575 3.740 8.745 3.995 ;
        RECT 8.495 2.890 8.825 3.740 ;
        RECT 6.605 2.125 8.745 2.295 ;
        RECT 7.725 1.785 8.055 1.955 ;
        RECT 8.235 1.025 8.405 1.615 ;
        RECT 5.745 0.365 6.075 0.535 ;
        RECT 6.605 0.365 6.935 0.535 ;
        RECT 7.465 0.365 7.795 0.535 ;
        RECT 8.575 0.390 8.745 2.125 ;
        RECT 5.825 0.085 5.995 0.365 ;
        RECT 6.685 0.085 6.855 0.365 ;
        RECT 7.545 0.085 7.715 0.365 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 5.335 1.940 5.625 1.985 ;
        RECT 7.745 1.940 8.035 1.985 ;
        RECT 5.335 1.800 8.035 1.940 ;
        RECT 5.335 1.755 5.625 1.800 ;
        RECT 7.745 1.755 8.035 1.800 ;
  END
END pgen_1
END LIBRARY

