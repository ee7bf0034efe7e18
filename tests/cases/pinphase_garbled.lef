# Test case for tests/test_pinphase.py, written for it: pinphase_cells.lef with one RECT line short of a number.
# Pads (tech LEF pinphase_tech.lef): XX 0.29 x 0.21 um, YX 0.21 x 0.29 um, s 0.29 x 0.29 um.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO edge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN edge 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN FITS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.815 0.985 2.025 ;
    END
  END FITS
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 0.855 0.985 ;
    END
  END SHORT
  PIN UPRIGHT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.295 0.945 1.585 ;
    END
  END UPRIGHT
  PIN JOINED
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 0.375 0.42 0.585 ;
        RECT 0.42 0.375 0.565 0.585 ;
    END
  END JOINED
  PIN MIRROR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.035 1.815 0.325 2.025 ;
    END
  END MIRROR
  PIN FLIPPED
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.655 0.985 2.865 ;
    END
  END FLIPPED
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1.1 0.3 1.3 3.3 ;
  END
  PROPERTY CatenaDesignType "deviceLevel" ;
END edge

MACRO small
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.815 0.985 2.025 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.5 1.3 3.3 ;
      LAYER Metal2 ;
        RECT 0.1 0.5 0.2 0.6 ;
    END
  END Y
END small

MACRO big
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.815 0.985 2.025 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.5 1.3 3.3 ;
    END
  END A
END big

END LIBRARY
