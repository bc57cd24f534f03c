# SIZE width of zero
VERSION 5.7 ;

MACRO inv_1
  CLASS CORE ;
  SIZE 0 BY 3.78 ;
END inv_1

END LIBRARY
