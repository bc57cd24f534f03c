# SIZE height that is not a number
VERSION 5.7 ;

MACRO inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.7x8 ;
END inv_1

END LIBRARY
