# Written by cells/vudra_c2r_1/vudra_c2r_1.cpp; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vudra_c2r_1
  CLASS CORE ;
  FOREIGN vudra_c2r_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE vudra_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.210 3.205 1.750 ;
        RECT 4.725 1.280 4.895 1.750 ;
      LAYER met1 ;
        RECT 2.975 1.550 4.955 1.780 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.210 2.725 1.750 ;
        RECT 5.205 1.210 5.375 1.610 ;
      LAYER met1 ;
        RECT 2.495 1.180 5.435 1.410 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.210 1.765 1.750 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.970 0.085 ;
        RECT 0.970 -0.085 1.140 1.040 ;
        RECT 1.140 -0.085 5.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.530 5.950 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.970 3.415 ;
        RECT 0.970 1.765 1.140 3.415 ;
        RECT 1.140 3.245 3.190 3.415 ;
        RECT 3.190 2.025 3.360 3.415 ;
        RECT 3.360 3.245 5.760 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.710 0.350 2.860 ;
        RECT 3.880 1.280 4.050 2.860 ;
      LAYER met1 ;
        RECT 0.120 2.660 4.110 2.890 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.575 0.470 0.745 2.490 ;
      RECT 2.310 0.710 2.480 1.040 ;
      RECT 2.310 2.025 2.480 2.490 ;
      RECT 3.190 0.470 3.360 1.040 ;
      RECT 4.520 0.300 4.690 1.040 ;
      RECT 4.520 2.025 4.690 2.490 ;
      RECT 4.950 0.710 5.120 1.040 ;
      RECT 4.690 0.300 5.380 0.470 ;
      RECT 5.380 0.300 5.550 1.040 ;
    LAYER met1 ;
      RECT 0.515 0.440 3.420 0.670 ;
      RECT 0.515 2.290 4.750 2.520 ;
      RECT 2.250 0.810 5.180 1.040 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.180 2.690 0.350 2.860 ;
      RECT 0.575 0.470 0.745 0.640 ;
      RECT 0.575 2.320 0.745 2.490 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.310 0.840 2.480 1.010 ;
      RECT 2.310 2.320 2.480 2.490 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 2.555 1.210 2.725 1.380 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 3.035 1.580 3.205 1.750 ;
      RECT 3.035 3.245 3.205 3.415 ;
      RECT 3.190 0.470 3.360 0.640 ;
      RECT 3.515 -0.085 3.685 0.085 ;
      RECT 3.515 3.245 3.685 3.415 ;
      RECT 3.880 2.690 4.050 2.860 ;
      RECT 3.995 -0.085 4.165 0.085 ;
      RECT 3.995 3.245 4.165 3.415 ;
      RECT 4.475 -0.085 4.645 0.085 ;
      RECT 4.475 3.245 4.645 3.415 ;
      RECT 4.520 2.320 4.690 2.490 ;
      RECT 4.725 1.580 4.895 1.750 ;
      RECT 4.950 0.840 5.120 1.010 ;
      RECT 4.955 -0.085 5.125 0.085 ;
      RECT 4.955 3.245 5.125 3.415 ;
      RECT 5.205 1.210 5.375 1.380 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 3.245 5.605 3.415 ;
  END
END vudra_c2r_1

END LIBRARY
