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
    ANTENNAGATEAREA 0.535500 ;
    PORT
      LAYER met1 ;
        RECT 0.575 1.600 0.805 1.675 ;
        RECT 11.685 1.600 11.915 1.675 ;
        RECT 0.575 1.460 11.915 1.600 ;
        RECT 0.575 1.385 0.805 1.460 ;
        RECT 11.685 1.385 11.915 1.460 ;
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
        RECT 10.915 0.790 12.395 1.000 ;
        RECT 0.005 0.110 12.395 0.790 ;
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
        RECT 9.735 2.635 9.905 3.820 ;
        RECT 10.595 2.635 10.765 3.820 ;
        RECT 9.735 2.465 10.965 2.635 ;
        RECT 9.735 0.955 9.905 2.465 ;
        RECT 9.735 0.785 10.765 0.955 ;
        RECT 9.735 0.285 9.905 0.785 ;
        RECT 10.595 0.285 10.765 0.785 ;
    END
  END PCLK
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 12.420 4.165 ;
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
        RECT 7.135 0.935 7.305 3.820 ;
        RECT 7.565 3.740 7.735 3.995 ;
        RECT 7.485 2.890 7.815 3.740 ;
        RECT 7.960 0.935 8.130 2.375 ;
        RECT 7.135 0.765 8.130 0.935 ;
        RECT 8.355 1.695 8.525 3.820 ;
        RECT 8.355 1.365 8.705 1.695 ;
        RECT 7.135 0.285 7.305 0.765 ;
        RECT 7.845 0.365 8.175 0.535 ;
        RECT 7.925 0.085 8.095 0.365 ;
        RECT 8.355 0.285 8.525 1.365 ;
        RECT 8.875 0.285 9.045 3.820 ;
        RECT 9.305 3.740 9.475 3.995 ;
        RECT 10.165 3.740 10.335 3.995 ;
        RECT 11.025 3.740 11.195 3.995 ;
        RECT 9.225 2.890 9.555 3.740 ;
        RECT 10.085 2.890 10.415 3.740 ;
        RECT 10.945 2.890 11.275 3.740 ;
        RECT 11.500 2.295 11.670 3.820 ;
        RECT 12.055 3.740 12.225 3.995 ;
        RECT 11.975 2.890 12.305 3.740 ;
        RECT 10.085 2.125 12.225 2.295 ;
        RECT 11.205 1.785 11.535 1.955 ;
        RECT 11.715 1.025 11.885 1.615 ;
        RECT 9.225 0.365 9.555 0.535 ;
        RECT 10.085 0.365 10.415 0.535 ;
        RECT 10.945 0.365 11.275 0.535 ;
        RECT 12.055 0.390 12.225 2.125 ;
        RECT 9.305 0.085 9.475 0.365 ;
        RECT 10.165 0.085 10.335 0.365 ;
        RECT 11.025 0.085 11.195 0.365 ;
        RECT 0.000 -0.085 12.420 0.085 ;
      LAYER met1 ;
        RECT 8.815 1.940 9.105 1.985 ;
        RECT 11.225 1.940 11.515 1.985 ;
        RECT 8.815 1.800 11.515 1.940 ;
        RECT 8.815 1.755 9.105 1.800 ;
        RECT 11.225 1.755 11.515 1.800 ;
  END
END pgen_1
END LIBRARY

