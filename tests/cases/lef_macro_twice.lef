# one MACRO name given twice
VERSION 5.7 ;

MACRO inv_1
  SIZE 1.44 BY 3.78 ;
END inv_1

MACRO inv_1
  SIZE 1.92 BY 3.78 ;
END inv_1

END LIBRARY
