# technology LEF whose layer gives TYPE twice
LAYER MetalA
  TYPE ROUTING ;
  TYPE CUT ;
  WIDTH 0.16 ;
END MetalA
