// Written by signoff sim signoff/alk_gmc_baseband.toml tune --corner ss_cold --samples 0 -j 1, as gmc_master_laws.svh in its run folder.
// Laws of the master at ss_cold, fitted by bench/tune.py from the block runs.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "ss_cold";

  // FREQUENCY
  localparam real F_HZ    = 20073842.7;
  localparam real F_CODE  = 53.0;
  localparam real F_SLOPE = 0.0423239432;
  localparam real F_CURVE = 0.000294253431;

  // THRESHOLD
  localparam real THRESHOLD       = -2.03506079;
  localparam real THRESHOLD_SLOPE = -0.0696204036;
  localparam real RESIDUAL_STEP   = 0.0237348674;

  // SWING
  localparam real LEG       = 0.0788188863;
  localparam real KICK      = 0.0134209442;
  localparam real START_NS  = 227.794287;
  localparam real LEVEL     = 0.0173726398;
  localparam real SWING_MAX = 1.24938234;
endpackage
