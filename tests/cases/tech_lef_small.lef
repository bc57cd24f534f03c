# small technology LEF for the routing width reader
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Poly
  TYPE MASTERSLICE ;
END Poly

LAYER Contact
  TYPE CUT ;
  SPACING 0.18 ;
  WIDTH 0.16 ;
END Contact

LAYER MetalA
  TYPE    ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH   0.42 ;
  WIDTH   0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.18    0.18
  WIDTH 0.30        0.18    0.22 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  # WIDTH 0.5 ;
  RESISTANCE RPERSQ 0.135 ;
END MetalA

LAYER MetalB
  TYPE    ROUTING ;
  WIDTH   1.64 ;
  SPACING 1.64 ;
END MetalB

LAYER MetalC
  TYPE ROUTING ;
  SPACING 2 ;
END MetalC

VIA ViaA_XX DEFAULT
  LAYER MetalA ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER MetalB ;
    RECT -0.5 -0.5 0.5 0.5 ;
END ViaA_XX

VIARULE ViaA_gen GENERATE
  LAYER MetalA ;
    ENCLOSURE 0 0.05 ;
    WIDTH 0.2 TO 10 ;
END ViaA_gen

END LIBRARY
