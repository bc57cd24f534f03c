# technology LEF whose WIDTH statement has no semicolon
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.16
END MetalA
