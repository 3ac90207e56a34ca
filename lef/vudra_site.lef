# Written by template/vudra_site.cpp; do not edit.
VERSION 5.7 ;

SITE vudra_unit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END vudra_unit

END LIBRARY
