# technology LEF whose WIDTH is not a number
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.1x6 ;
END MetalA
