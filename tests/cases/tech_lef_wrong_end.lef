# technology LEF whose END names another layer
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.16 ;
END MetalB
