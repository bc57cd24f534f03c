# technology LEF whose layer gives WIDTH twice
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.16 ;
  WIDTH 0.2 ;
END MetalA
