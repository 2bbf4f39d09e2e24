# Pin-access case: og_sdfso_4 frame and pins as the block's stand-in, plus a met1
# obstruction over pin D (li1, x 1.525-1.695, top at y 1.955) that leaves a met1
# window 0.510 um high over the top of the pin. An mcon with its met1 pad
# (0.17 + 2 x 0.03) and met1 spacing (0.14) to both sides needs 0.51 um:
# just enough, pin D is reachable.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ogle2h
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END ogle2h

MACRO og_sdfso_4
  CLASS CORE ;
  FOREIGN og_sdfso_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ogle2h ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.955 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.955 ;
    END
  END D
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 1.955 ;
    END
  END SE
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.535 1.955 ;
    END
  END SI
  PIN SO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 4.285 3.485 4.455 4.675 ;
    END
  END SO
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 5.205 3.485 5.375 4.675 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.305 ;
        RECT 0.000 4.135 5.980 5.440 ;
    END
  END VNB
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.000 5.355 5.980 5.525 ;
        RECT 1.065 0.765 1.235 1.955 ;
        RECT 1.065 3.485 1.235 4.675 ;
        RECT 1.985 0.765 2.155 1.955 ;
        RECT 1.985 3.485 2.155 4.675 ;
        RECT 2.905 0.765 3.075 1.955 ;
        RECT 2.905 3.485 3.075 4.675 ;
        RECT 3.825 0.765 3.995 1.955 ;
        RECT 3.825 3.485 3.995 4.675 ;
        RECT 4.745 0.765 4.915 1.955 ;
        RECT 4.745 3.485 4.915 4.675 ;
        RECT 5.665 0.765 5.835 1.955 ;
        RECT 5.665 3.485 5.835 4.675 ;
    LAYER met1 ;
        RECT 1.225 0.500 1.995 1.445 ;
        RECT 1.225 1.955 1.995 2.200 ;
  END
END og_sdfso_4

END LIBRARY
