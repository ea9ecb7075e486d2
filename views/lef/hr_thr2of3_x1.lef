VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO hr_thr2of3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_thr2of3_x1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1066 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.575 1.105 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1066 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.725 1.785 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1066 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 1.575 2.545 1.785 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.995 2.59 2.32 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.96 0.5 1.12 0.94 ;
        RECT 2.4 0.5 2.56 0.94 ;
        RECT 0.96 0.94 3.06 1.1 ;
        RECT 2.9 1.1 3.06 1.575 ;
        RECT 2.735 1.575 3.06 1.785 ;
        RECT 2.9 1.785 3.06 2.68 ;
        RECT 0.82 2.68 3.06 2.84 ;
        RECT 0.82 2.84 0.98 3.28 ;
        RECT 1.86 2.84 2.02 3.28 ;
        RECT 2.9 2.84 3.06 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.68 0.46 3.56 ;
        RECT 1.34 3.02 1.5 3.56 ;
        RECT 2.38 3.02 2.54 3.56 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.3 0.22 0.46 2.16 ;
        RECT 1.68 0.22 1.84 0.76 ;
        RECT 0.25 2.16 0.51 2.32 ;
    END
  END VSS
END hr_thr2of3_x1

END LIBRARY
