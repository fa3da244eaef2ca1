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
    LAYER Metal2 ;
      RECT 5.09 5.95 5.135 6.15 ;
  END
END ovel_lsup_1

END LIBRARY
