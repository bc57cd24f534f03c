# technology LEF whose WIDTH line has two numbers
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.16 0.2 ;
END MetalA
