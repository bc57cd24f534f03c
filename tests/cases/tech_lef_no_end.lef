# technology LEF that leaves a layer open
VERSION 5.7 ;

LAYER MetalA
  TYPE ROUTING ;
  WIDTH 0.16 ;
