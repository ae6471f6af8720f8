VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dlp_1
  CLASS CORE ;
  FOREIGN dlp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detenta_12t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        RECT 3.285 1.785 3.615 1.955 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.346500 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.445 2.535 2.375 ;
        RECT 3.825 1.445 3.995 2.035 ;
        RECT 2.365 1.275 3.995 1.445 ;
        RECT 2.785 1.105 3.115 1.275 ;
        RECT 3.825 1.025 3.995 1.275 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.455 0.790 2.915 1.000 ;
        RECT 0.015 0.110 4.505 0.790 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 4.790 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.404250 ;
    PORT
      LAYER li1 ;
        RECT 0.105 0.285 0.355 3.820 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 4.600 4.165 ;
        RECT 0.645 3.780 0.815 3.995 ;
        RECT 0.565 3.270 0.895 3.780 ;
        RECT 1.625 3.715 1.795 3.995 ;
        RECT 1.105 1.615 1.275 3.690 ;
        RECT 1.545 3.545 1.875 3.715 ;
        RECT 2.615 2.975 2.785 3.795 ;
        RECT 3.615 3.740 3.785 3.995 ;
        RECT 3.535 2.890 3.865 3.740 ;
        RECT 4.165 2.635 4.335 3.820 ;
        RECT 2.865 2.465 4.335 2.635 ;
        RECT 2.865 2.045 3.035 2.465 ;
        RECT 1.855 1.615 2.025 1.695 ;
        RECT 1.105 1.445 2.025 1.615 ;
        RECT 0.645 1.025 0.815 1.355 ;
        RECT 0.565 0.365 0.895 0.535 ;
        RECT 0.645 0.085 0.815 0.365 ;
        RECT 1.105 0.285 1.275 1.445 ;
        RECT 1.855 1.365 2.025 1.445 ;
        RECT 1.545 0.300 1.875 0.810 ;
        RECT 1.625 0.085 1.795 0.300 ;
        RECT 2.615 0.285 2.785 0.615 ;
        RECT 3.535 0.365 3.865 0.535 ;
        RECT 3.615 0.085 3.785 0.365 ;
        RECT 4.165 0.285 4.335 2.465 ;
        RECT 0.000 -0.085 4.600 0.085 ;
      LAYER met1 ;
        RECT 2.585 2.915 2.815 3.205 ;
        RECT 0.615 0.965 0.845 1.335 ;
        RECT 2.630 0.965 2.770 2.915 ;
        RECT 0.615 0.920 2.770 0.965 ;
        RECT 0.615 0.735 2.845 0.920 ;
        RECT 2.555 0.415 2.845 0.735 ;
  END
END dlp_1
END LIBRARY

