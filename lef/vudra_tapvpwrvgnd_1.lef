# Written by cells/vudra_tapvpwrvgnd_1/vudra_tapvpwrvgnd_1.cpp; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vudra_tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN vudra_tapvpwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE vudra_unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.155 0.085 ;
        RECT 0.155 -0.085 0.325 0.835 ;
        RECT 0.325 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.155 3.415 ;
        RECT 0.155 2.190 0.325 3.415 ;
        RECT 0.325 3.245 0.480 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
  END
END vudra_tapvpwrvgnd_1

END LIBRARY
