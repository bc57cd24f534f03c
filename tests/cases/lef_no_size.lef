# MACRO without SIZE
VERSION 5.7 ;

MACRO inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END inv_1

MACRO nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END nand2_1

END LIBRARY
