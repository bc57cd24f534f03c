# technology LEF whose WIDTH is zero
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0 ;
END MetalA
