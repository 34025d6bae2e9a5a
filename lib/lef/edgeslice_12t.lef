# edgeslice_12t: cell abstracts, written by `make views` (edgeslice/lef.py) from the layout
# with Magic `lef write`. Needs SITE es12t: read es12t_site.lef first.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO es12t_inv_x1
  CLASS CORE ;
  FOREIGN es12t_inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 1.380 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.840 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 1.695 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.756000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.465 1.235 3.705 ;
    END
  END Y
END es12t_inv_x1

MACRO es12t_inv_x2
  CLASS CORE ;
  FOREIGN es12t_inv_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 1.295 0.085 1.465 1.135 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
        RECT 1.295 2.015 1.465 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 1.840 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.840 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.756000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 1.695 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.781200 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 0.835 0.465 1.005 1.445 ;
    END
  END Y
END es12t_inv_x2

MACRO es12t_inv_x4
  CLASS CORE ;
  FOREIGN es12t_inv_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 1.295 0.085 1.465 1.135 ;
        RECT 2.215 0.085 2.385 1.135 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
        RECT 1.295 2.015 1.465 3.995 ;
        RECT 2.215 2.015 2.385 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 2.760 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.840 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.512000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 1.695 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.562400 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 1.755 1.615 1.925 3.705 ;
        RECT 0.835 1.445 2.155 1.615 ;
        RECT 0.835 0.465 1.005 1.445 ;
        RECT 1.755 0.465 1.925 1.445 ;
    END
  END Y
END es12t_inv_x4

MACRO es12t_clkbuf_x2
  CLASS CORE ;
  FOREIGN es12t_clkbuf_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.035 ;
        RECT 1.755 0.085 1.925 1.035 ;
        RECT 2.675 0.085 2.845 1.035 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.220 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
        RECT 1.755 2.015 1.925 3.995 ;
        RECT 2.675 2.015 2.845 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 3.220 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.840 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.348000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.719200 ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.615 2.385 3.705 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.215 0.365 2.385 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 1.295 1.615 1.465 1.695 ;
        RECT 0.835 1.445 1.465 1.615 ;
        RECT 0.835 0.365 1.005 1.445 ;
        RECT 1.295 1.365 1.465 1.445 ;
  END
END es12t_clkbuf_x2

MACRO es12t_clkbuf_x4
  CLASS CORE ;
  FOREIGN es12t_clkbuf_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.035 ;
        RECT 1.755 0.085 1.925 1.035 ;
        RECT 2.675 0.085 2.845 1.035 ;
        RECT 3.595 0.085 3.765 1.035 ;
        RECT 0.000 -0.085 4.140 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.140 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
        RECT 1.755 2.015 1.925 3.995 ;
        RECT 2.675 2.015 2.845 3.995 ;
        RECT 3.595 2.015 3.765 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 4.140 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.840 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.348000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.438400 ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.615 2.385 3.705 ;
        RECT 3.135 1.615 3.305 3.705 ;
        RECT 2.215 1.445 3.535 1.615 ;
        RECT 2.215 0.365 2.385 1.445 ;
        RECT 3.135 0.365 3.305 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 1.295 1.615 1.465 1.695 ;
        RECT 0.835 1.445 1.465 1.615 ;
        RECT 0.835 0.365 1.005 1.445 ;
        RECT 1.295 1.365 1.465 1.445 ;
  END
END es12t_clkbuf_x4

MACRO es12t_clkbuf_x8
  CLASS CORE ;
  FOREIGN es12t_clkbuf_x8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.035 ;
        RECT 1.295 0.085 1.465 1.035 ;
        RECT 2.215 0.085 2.385 1.035 ;
        RECT 3.135 0.085 3.305 1.035 ;
        RECT 4.055 0.085 4.225 1.035 ;
        RECT 4.975 0.085 5.145 1.035 ;
        RECT 5.895 0.085 6.065 1.035 ;
        RECT 0.000 -0.085 6.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 6.440 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
        RECT 1.295 2.015 1.465 3.995 ;
        RECT 2.215 2.015 2.385 3.995 ;
        RECT 3.135 2.015 3.305 3.995 ;
        RECT 4.055 2.015 4.225 3.995 ;
        RECT 4.975 2.015 5.145 3.995 ;
        RECT 5.895 2.015 6.065 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 6.440 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.840 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.696000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.315 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.876800 ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.615 2.845 3.705 ;
        RECT 3.595 1.615 3.765 3.705 ;
        RECT 4.515 1.615 4.685 3.705 ;
        RECT 5.435 1.615 5.605 3.705 ;
        RECT 2.675 1.445 5.835 1.615 ;
        RECT 2.675 0.365 2.845 1.445 ;
        RECT 3.595 0.365 3.765 1.445 ;
        RECT 4.515 0.365 4.685 1.445 ;
        RECT 5.435 0.365 5.605 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 1.755 1.615 1.925 1.695 ;
        RECT 0.835 1.445 1.925 1.615 ;
        RECT 0.835 0.365 1.005 1.445 ;
        RECT 1.755 1.365 1.925 1.445 ;
  END
END es12t_clkbuf_x8

MACRO es12t_tiehi
  CLASS CORE ;
  FOREIGN es12t_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 1.380 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.840 ;
    END
  END VNB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.015 1.235 3.705 ;
    END
  END HI
  OBS
      LAYER li1 ;
        RECT 0.145 1.615 0.315 1.695 ;
        RECT 0.145 1.445 1.005 1.615 ;
        RECT 0.145 1.365 0.315 1.445 ;
        RECT 0.835 0.465 1.005 1.445 ;
  END
END es12t_tiehi

MACRO es12t_tielo
  CLASS CORE ;
  FOREIGN es12t_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 2.015 0.545 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 1.380 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.840 ;
    END
  END VNB
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.465 1.235 1.135 ;
    END
  END LO
  OBS
      LAYER li1 ;
        RECT 0.145 1.615 0.315 1.695 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 0.145 1.445 1.005 1.615 ;
        RECT 0.145 1.365 0.315 1.445 ;
  END
END es12t_tielo

MACRO es12t_tap
  CLASS CORE WELLTAP ;
  FOREIGN es12t_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.010 0.190 0.450 0.860 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.690 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.040 1.840 0.500 4.270 ;
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.145 3.390 0.315 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
END es12t_tap

MACRO es12t_fill_x1
  CLASS CORE SPACER ;
  FOREIGN es12t_fill_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 0.460 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.840 ;
    END
  END VNB
END es12t_fill_x1

MACRO es12t_fill_x2
  CLASS CORE SPACER ;
  FOREIGN es12t_fill_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 0.920 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.840 ;
    END
  END VNB
END es12t_fill_x2

MACRO es12t_fill_x4
  CLASS CORE SPACER ;
  FOREIGN es12t_fill_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 1.840 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.840 ;
    END
  END VNB
END es12t_fill_x4

MACRO es12t_decap_x4
  CLASS CORE SPACER ;
  FOREIGN es12t_decap_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 1.295 2.565 1.465 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 1.840 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.840 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.375 1.365 0.545 3.575 ;
        RECT 1.295 0.465 1.465 2.285 ;
  END
END es12t_decap_x4

MACRO es12t_decap_x8
  CLASS CORE SPACER ;
  FOREIGN es12t_decap_x8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.085 0.545 1.135 ;
        RECT 2.215 0.085 2.385 1.135 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.680 4.165 ;
        RECT 1.295 2.565 1.465 3.995 ;
        RECT 3.135 2.565 3.305 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 3.680 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.840 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.375 1.365 0.545 3.575 ;
        RECT 1.295 0.465 1.465 2.285 ;
        RECT 2.215 1.365 2.385 3.575 ;
        RECT 3.135 0.465 3.305 2.285 ;
  END
END es12t_decap_x8

END LIBRARY
