# MACRO that the file leaves open
VERSION 5.7 ;

MACRO inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
