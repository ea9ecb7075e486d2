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
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.575 1.105 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.725 1.785 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.065 1.575 2.545 1.785 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2652 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.995 2.575 2.38 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 0.5 1.105 0.94 ;
        RECT 2.385 0.5 2.545 0.94 ;
        RECT 0.945 0.94 3.075 1.1 ;
        RECT 2.915 1.1 3.075 1.575 ;
        RECT 2.735 1.575 3.075 1.785 ;
        RECT 2.915 1.785 3.075 2.68 ;
        RECT 0.795 2.68 3.075 2.84 ;
        RECT 0.795 2.84 0.955 3.28 ;
        RECT 1.815 2.84 1.975 3.28 ;
        RECT 2.915 2.84 3.075 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.285 2.68 0.445 3.56 ;
        RECT 1.305 3.02 1.465 3.56 ;
        RECT 2.365 3.02 2.525 3.56 ;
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
        RECT 0.285 0.22 0.445 2.22 ;
        RECT 1.665 0.22 1.825 0.76 ;
        RECT 0.235 2.22 0.495 2.38 ;
    END
  END VSS
END hr_thr2of3_x1

END LIBRARY
