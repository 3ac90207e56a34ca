# the only SIZE belongs to the next macro
VERSION 5.7 ;
MACRO vudra_drprop_1
  CLASS CORE ;
END vudra_drprop_1
MACRO vudra_inv_1
  SIZE 1.440 BY 3.330 ;
END vudra_inv_1
END LIBRARY
