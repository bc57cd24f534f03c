# technology LEF that gives a layer twice
LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.16 ;
END MetalA

LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.2 ;
END MetalA
