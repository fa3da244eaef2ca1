VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovel_lsup_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovel_lsup_1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ovel_dh ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 5.135 4.28 5.425 7.06 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
      RECT 0.6 1.5 1 1.8 ;
    LAYER Metal3 ;
      RECT 0.5 2.6 2 3 ;
      RECT 7 0.3 7.9 0.7 ;
    LAYER Metal4 ;
      RECT 0.5 2.6 2 3 ;
    LAYER Metal5 ;
      RECT 0.2 0.8 2.5 6.7 ;
    LAYER TopMetal1 ;
      RECT 0.4 1 2.3 6.5 ;
  END
END ovel_lsup_1

END LIBRARY
