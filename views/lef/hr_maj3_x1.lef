VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO hr_maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hr_maj3_x1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4160 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 1.575 1.365 1.785 ;
        RECT 2.66 1.575 3.505 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4160 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.155 2.545 1.17 ;
        RECT 2.245 1.17 2.545 1.22 ;
        RECT 2.245 1.22 3.4 1.38 ;
        RECT 2.245 1.38 2.405 1.43 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.575 2.065 1.785 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 0.4 0.4 2.835 ;
        RECT 0.24 2.835 0.625 3.045 ;
        RECT 0.24 3.045 0.4 3.38 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.885 2.32 1.045 3.56 ;
        RECT 2.925 2.32 3.085 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.885 0.22 1.045 1.04 ;
        RECT 2.925 0.22 3.085 1.04 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.395 0.4 1.555 0.575 ;
      RECT 1.905 0.4 2.065 1.22 ;
      RECT 3.435 0.4 3.595 0.575 ;
      RECT 1.37 0.575 1.58 0.865 ;
      RECT 3.41 0.575 3.62 0.865 ;
      RECT 1.395 0.865 1.555 1.04 ;
      RECT 3.435 0.865 3.595 1.04 ;
      RECT 0.58 1.22 2.065 1.38 ;
      RECT 0.58 1.965 2.065 2.125 ;
      RECT 1.905 2.125 2.065 3.38 ;
      RECT 1.395 2.32 1.555 2.85 ;
      RECT 3.435 2.32 3.595 2.85 ;
      RECT 1.37 2.85 1.58 3.14 ;
      RECT 3.41 2.85 3.62 3.14 ;
      RECT 1.395 3.14 1.555 3.38 ;
      RECT 3.435 3.14 3.595 3.38 ;
    LAYER Metal2 ;
      RECT 1.33 0.62 3.66 0.82 ;
      RECT 1.12 1.535 1.32 2.44 ;
      RECT 2.705 1.535 2.905 2.44 ;
      RECT 1.12 2.44 2.905 2.64 ;
      RECT 1.33 2.895 3.66 3.095 ;
  END
END hr_maj3_x1

END LIBRARY
