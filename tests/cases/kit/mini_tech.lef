# A short technology LEF for the kit reader's tests
VERSION 5.7 ;
BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.01 ;
PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Cont
  TYPE CUT ;
  SPACING 0.18 ;
  WIDTH 0.16 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;   # a comment after a statement
  MINIMUMCUT 2 WIDTH 1.4 ;
  PROPERTY LEF58_NOTE "a string ; with
    a line break" ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
  SPACING 0.5 ;
  AREA 0.09 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 0.40 ;
  OFFSET 0.24 0.2 ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00
  WIDTH 0.00 0.9 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.48 0.40 ;
  WIDTH 0.20 ;
  SPACINGTABLE TWOWIDTHS
  WIDTH 0.00 PRL 0.5 0.25 0.3
  WIDTH 1.00 PRL 1.0 0.3 0.4 ;
END Metal3

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Metal2 ;
    RECT -0.1 -0.145 0.1 0.145 ;
END Via1_XX

SITE TechSite
  CLASS CORE ;
  SIZE 0.48 BY 1.26 ;
END TechSite

END LIBRARY
