# edgeslice_12t: cell abstracts, written by `make views` (edgeslice/views/lef.py) from the layout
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
        RECT 0.145 1.365 0.335 1.695 ;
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
        RECT 0.145 1.365 0.335 1.695 ;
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
        RECT 0.145 1.365 0.335 1.695 ;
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
        RECT 0.145 1.365 0.335 1.695 ;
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
        RECT 0.145 1.365 0.335 1.695 ;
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
        RECT 0.145 1.365 0.335 1.695 ;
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
        RECT 0.145 1.615 0.335 1.695 ;
        RECT 0.145 1.445 1.005 1.615 ;
        RECT 0.145 1.365 0.335 1.445 ;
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
        RECT 0.145 1.615 0.335 1.695 ;
        RECT 0.835 1.615 1.005 3.705 ;
        RECT 0.145 1.445 1.005 1.615 ;
        RECT 0.145 1.365 0.335 1.445 ;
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

MACRO es12t_latp_x1
  CLASS CORE ;
  FOREIGN es12t_latp_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.085 1.695 1.035 ;
        RECT 4.745 0.085 4.915 1.035 ;
        RECT 7.505 0.085 7.675 1.035 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 9.200 4.165 ;
        RECT 1.525 2.595 1.695 3.995 ;
        RECT 4.745 2.595 4.915 3.995 ;
        RECT 7.505 2.595 7.675 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 9.200 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 9.200 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 1.840 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.555 2.155 1.955 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.555 1.235 1.955 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.975200 ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.365 8.595 3.605 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.605 0.365 0.775 3.605 ;
        RECT 2.445 0.365 2.615 3.605 ;
        RECT 2.905 1.975 3.075 2.305 ;
        RECT 2.905 0.765 3.075 1.465 ;
        RECT 3.365 0.365 3.535 3.605 ;
        RECT 4.285 1.975 4.455 2.635 ;
        RECT 3.825 1.445 3.995 1.885 ;
        RECT 5.205 1.555 5.375 2.295 ;
        RECT 4.285 0.425 4.455 1.465 ;
        RECT 5.665 0.365 5.835 3.605 ;
        RECT 6.585 0.365 6.755 3.605 ;
        RECT 7.045 1.555 7.215 1.955 ;
        RECT 7.965 1.555 8.135 1.955 ;
      LAYER met1 ;
        RECT 4.225 2.620 4.515 2.665 ;
        RECT 5.605 2.620 5.895 2.665 ;
        RECT 4.225 2.480 5.895 2.620 ;
        RECT 4.225 2.435 4.515 2.480 ;
        RECT 5.605 2.435 5.895 2.480 ;
        RECT 0.545 2.280 0.835 2.325 ;
        RECT 2.845 2.280 3.135 2.325 ;
        RECT 5.145 2.280 5.435 2.325 ;
        RECT 0.545 2.140 5.435 2.280 ;
        RECT 0.545 2.095 0.835 2.140 ;
        RECT 2.845 2.095 3.135 2.140 ;
        RECT 5.145 2.095 5.435 2.140 ;
        RECT 3.305 1.940 3.595 1.985 ;
        RECT 6.985 1.940 7.275 1.985 ;
        RECT 7.905 1.940 8.195 1.985 ;
        RECT 3.305 1.800 8.195 1.940 ;
        RECT 3.305 1.755 3.595 1.800 ;
        RECT 6.985 1.755 7.275 1.800 ;
        RECT 7.905 1.755 8.195 1.800 ;
        RECT 3.765 1.600 4.055 1.645 ;
        RECT 6.525 1.600 6.815 1.645 ;
        RECT 3.765 1.460 6.815 1.600 ;
        RECT 3.765 1.415 4.055 1.460 ;
        RECT 6.525 1.415 6.815 1.460 ;
        RECT 2.845 0.920 3.135 0.965 ;
        RECT 5.605 0.920 5.895 0.965 ;
        RECT 2.845 0.780 5.895 0.920 ;
        RECT 2.845 0.735 3.135 0.780 ;
        RECT 5.605 0.735 5.895 0.780 ;
        RECT 0.545 0.580 0.835 0.625 ;
        RECT 4.225 0.580 4.515 0.625 ;
        RECT 0.545 0.440 4.515 0.580 ;
        RECT 0.545 0.395 0.835 0.440 ;
        RECT 4.225 0.395 4.515 0.440 ;
  END
END es12t_latp_x1

MACRO es12t_latn_x1
  CLASS CORE ;
  FOREIGN es12t_latn_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.085 1.695 1.035 ;
        RECT 4.745 0.085 4.915 1.035 ;
        RECT 7.505 0.085 7.675 1.035 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 9.200 4.165 ;
        RECT 1.525 2.595 1.695 3.995 ;
        RECT 4.745 2.595 4.915 3.995 ;
        RECT 7.505 2.595 7.675 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 9.200 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 9.200 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 1.840 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.555 2.155 1.955 ;
    END
  END D
  PIN GATE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.555 1.235 1.955 ;
    END
  END GATE_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.975200 ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.365 8.595 3.605 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.605 0.365 0.775 3.605 ;
        RECT 2.445 0.365 2.615 3.605 ;
        RECT 2.905 1.975 3.075 2.635 ;
        RECT 2.905 0.425 3.075 1.465 ;
        RECT 3.365 0.365 3.535 3.605 ;
        RECT 4.285 1.975 4.455 2.305 ;
        RECT 3.825 1.445 3.995 1.885 ;
        RECT 5.205 1.555 5.375 2.295 ;
        RECT 4.285 0.425 4.455 1.465 ;
        RECT 5.665 0.365 5.835 3.605 ;
        RECT 6.585 0.365 6.755 3.605 ;
        RECT 7.045 1.555 7.215 1.955 ;
        RECT 7.965 1.555 8.135 1.955 ;
      LAYER met1 ;
        RECT 2.845 2.620 3.135 2.665 ;
        RECT 5.605 2.620 5.895 2.665 ;
        RECT 2.845 2.480 5.895 2.620 ;
        RECT 2.845 2.435 3.135 2.480 ;
        RECT 5.605 2.435 5.895 2.480 ;
        RECT 0.545 2.280 0.835 2.325 ;
        RECT 4.225 2.280 4.515 2.325 ;
        RECT 5.145 2.280 5.435 2.325 ;
        RECT 0.545 2.140 5.435 2.280 ;
        RECT 0.545 2.095 0.835 2.140 ;
        RECT 4.225 2.095 4.515 2.140 ;
        RECT 5.145 2.095 5.435 2.140 ;
        RECT 3.305 1.940 3.595 1.985 ;
        RECT 6.985 1.940 7.275 1.985 ;
        RECT 7.905 1.940 8.195 1.985 ;
        RECT 3.305 1.800 8.195 1.940 ;
        RECT 3.305 1.755 3.595 1.800 ;
        RECT 6.985 1.755 7.275 1.800 ;
        RECT 7.905 1.755 8.195 1.800 ;
        RECT 3.765 1.600 4.055 1.645 ;
        RECT 6.525 1.600 6.815 1.645 ;
        RECT 3.765 1.460 6.815 1.600 ;
        RECT 3.765 1.415 4.055 1.460 ;
        RECT 6.525 1.415 6.815 1.460 ;
        RECT 0.545 0.580 0.835 0.625 ;
        RECT 2.845 0.580 3.135 0.625 ;
        RECT 0.545 0.440 3.135 0.580 ;
        RECT 0.545 0.395 0.835 0.440 ;
        RECT 2.845 0.395 3.135 0.440 ;
        RECT 4.225 0.580 4.515 0.625 ;
        RECT 5.605 0.580 5.895 0.625 ;
        RECT 4.225 0.440 5.895 0.580 ;
        RECT 4.225 0.395 4.515 0.440 ;
        RECT 5.605 0.395 5.895 0.440 ;
  END
END es12t_latn_x1

MACRO es12t_tgff_x1
  CLASS CORE ;
  FOREIGN es12t_tgff_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 4.080 ;
  SYMMETRY X Y ;
  SITE es12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.085 1.695 1.035 ;
        RECT 4.745 0.085 4.915 1.035 ;
        RECT 7.505 0.085 7.675 1.035 ;
        RECT 10.725 0.085 10.895 1.035 ;
        RECT 0.000 -0.085 12.420 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 12.420 4.165 ;
        RECT 1.525 2.595 1.695 3.995 ;
        RECT 4.745 2.595 4.915 3.995 ;
        RECT 7.505 2.595 7.675 3.995 ;
        RECT 10.725 2.595 10.895 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 12.420 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.840 12.420 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 1.840 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.555 2.155 1.955 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.555 1.235 1.955 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.975200 ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.365 11.815 3.605 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.605 0.365 0.775 3.605 ;
        RECT 2.445 0.365 2.615 3.605 ;
        RECT 2.905 1.785 3.075 2.305 ;
        RECT 2.905 0.425 3.075 1.465 ;
        RECT 3.365 0.365 3.535 3.605 ;
        RECT 4.285 1.975 4.455 2.305 ;
        RECT 3.825 1.105 3.995 1.885 ;
        RECT 5.205 1.555 5.375 2.295 ;
        RECT 4.285 0.765 4.455 1.465 ;
        RECT 5.665 0.365 5.835 3.605 ;
        RECT 6.585 0.365 6.755 3.605 ;
        RECT 7.045 1.555 7.215 2.975 ;
        RECT 7.965 1.445 8.135 1.885 ;
        RECT 8.425 0.365 8.595 3.605 ;
        RECT 8.885 1.975 9.055 2.305 ;
        RECT 8.885 0.765 9.055 1.465 ;
        RECT 9.345 0.365 9.515 3.605 ;
        RECT 9.805 1.555 9.975 2.635 ;
        RECT 10.265 1.785 10.435 2.305 ;
        RECT 11.185 1.555 11.355 2.635 ;
        RECT 10.265 0.425 10.435 1.465 ;
      LAYER met1 ;
        RECT 6.985 2.960 7.275 3.005 ;
        RECT 9.285 2.960 9.575 3.005 ;
        RECT 6.985 2.820 9.575 2.960 ;
        RECT 6.985 2.775 7.275 2.820 ;
        RECT 9.285 2.775 9.575 2.820 ;
        RECT 6.525 2.620 6.815 2.665 ;
        RECT 9.745 2.620 10.035 2.665 ;
        RECT 11.125 2.620 11.415 2.665 ;
        RECT 6.525 2.480 11.415 2.620 ;
        RECT 6.525 2.435 6.815 2.480 ;
        RECT 9.745 2.435 10.035 2.480 ;
        RECT 11.125 2.435 11.415 2.480 ;
        RECT 0.545 2.280 0.835 2.325 ;
        RECT 4.225 2.280 4.515 2.325 ;
        RECT 5.145 2.280 5.435 2.325 ;
        RECT 8.825 2.280 9.115 2.325 ;
        RECT 0.545 2.140 9.115 2.280 ;
        RECT 0.545 2.095 0.835 2.140 ;
        RECT 4.225 2.095 4.515 2.140 ;
        RECT 5.145 2.095 5.435 2.140 ;
        RECT 8.825 2.095 9.115 2.140 ;
        RECT 2.845 1.940 3.135 1.985 ;
        RECT 5.605 1.940 5.895 1.985 ;
        RECT 10.205 1.940 10.495 1.985 ;
        RECT 2.845 1.800 10.495 1.940 ;
        RECT 2.845 1.755 3.135 1.800 ;
        RECT 5.605 1.755 5.895 1.800 ;
        RECT 10.205 1.755 10.495 1.800 ;
        RECT 3.305 1.600 3.595 1.645 ;
        RECT 7.905 1.600 8.195 1.645 ;
        RECT 3.305 1.460 8.195 1.600 ;
        RECT 3.305 1.415 3.595 1.460 ;
        RECT 7.905 1.415 8.195 1.460 ;
        RECT 3.765 1.260 4.055 1.305 ;
        RECT 8.365 1.260 8.655 1.305 ;
        RECT 3.765 1.120 8.655 1.260 ;
        RECT 3.765 1.075 4.055 1.120 ;
        RECT 8.365 1.075 8.655 1.120 ;
        RECT 4.225 0.920 4.515 0.965 ;
        RECT 5.605 0.920 5.895 0.965 ;
        RECT 8.825 0.920 9.115 0.965 ;
        RECT 4.225 0.780 9.115 0.920 ;
        RECT 4.225 0.735 4.515 0.780 ;
        RECT 5.605 0.735 5.895 0.780 ;
        RECT 8.825 0.735 9.115 0.780 ;
        RECT 0.545 0.580 0.835 0.625 ;
        RECT 2.845 0.580 3.135 0.625 ;
        RECT 10.205 0.580 10.495 0.625 ;
        RECT 0.545 0.440 10.495 0.580 ;
        RECT 0.545 0.395 0.835 0.440 ;
        RECT 2.845 0.395 3.135 0.440 ;
        RECT 10.205 0.395 10.495 0.440 ;
  END
END es12t_tgff_x1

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
