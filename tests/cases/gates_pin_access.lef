# Pin-access cases of the access_points gate (tests/test_gates_tools.py::test_pin_access_points):
# avens_s8__inv_1 as lef/avens_s8.lef draws it, its output Y cut down to one li1 rectangle centred on
# the met1 track crossing (0.690, 0.510).  gates_pa_1: Y is one mcon footprint (0.17 x 0.17): OpenROAD
# finds 1 access point.  gates_pa_2: Y is the smallest legal li1 rectangle (li.1 wide, li.6 area,
# 0.17 x 0.33): 2 access points.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE avens_s8_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 2.720 ;
END avens_s8_site

MACRO gates_pa_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE avens_s8_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.850 0.425 1.020 ;
        RECT 0.145 0.765 0.315 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.345 0.775 0.675 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.305 1.380 2.720 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.145 0.000 0.345 0.585 ;
        RECT 0.145 1.795 0.345 2.720 ;
  END
END gates_pa_2

MACRO gates_pa_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE avens_s8_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.850 0.425 1.020 ;
        RECT 0.145 0.765 0.315 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 0.595 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.305 1.380 2.720 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.145 0.000 0.345 0.585 ;
        RECT 0.145 1.795 0.345 2.720 ;
  END
END gates_pa_1

END LIBRARY
