# SIZE line without BY
VERSION 5.7 ;

MACRO inv_1
  CLASS CORE ;
  SIZE 1.44 3.78 ;
END inv_1

END LIBRARY
