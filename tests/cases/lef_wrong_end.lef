# END naming another MACRO
VERSION 5.7 ;

MACRO inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END inv_2

END LIBRARY
