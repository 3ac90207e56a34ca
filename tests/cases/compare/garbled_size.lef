# SIZE without BY
VERSION 5.7 ;
MACRO vudra_drprop_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.2 3.33 ;
END vudra_drprop_1
END LIBRARY
