# two outlines, the second of 15 sites
VERSION 5.7 ;
MACRO vudra_inv_1
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
END vudra_inv_1
MACRO vudra_drprop_1
  CLASS CORE ;
  SIZE 7.200 BY 3.330 ;
END vudra_drprop_1
END LIBRARY
