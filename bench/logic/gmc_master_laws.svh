// Nominal laws of the master, for the tuner's testbench.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "nominal";

  // FREQUENCY
  localparam real F_HZ    = 20.0e6;    // at F_CODE
  localparam real F_CODE  = 39.0;
  localparam real F_SLOPE = 0.037;     // per ftrim code
  localparam real F_CURVE = 0.00025;   // per ftrim code squared

  // THRESHOLD
  localparam real THRESHOLD       = -3.4;   // offset where g_r = 0, at F_CODE
  localparam real THRESHOLD_SLOPE = 0.02;   // per ftrim code
  localparam real RESIDUAL_STEP   = 0.022;  // g_r/Gm per offset code

  // SWING
  localparam real LEG       = 0.08;    // negative conductance of the leg, over Gm
  localparam real KICK      = 0.015;   // V
  localparam real START_NS  = 20.0;
  localparam real LEVEL     = 0.040;   // V
  localparam real SWING_MAX = 0.25;    // V
endpackage
