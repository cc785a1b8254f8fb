// Written by signoff sim signoff/alk_gmc_baseband.toml tune --corner ss_cold --samples 0 -j 1, as gmc_master_laws.svh in its run folder.
// Laws of the master at ss_cold, fitted by bench/tune.py from the block runs.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "ss_cold";

  // FREQUENCY
  localparam real F_HZ    = 19590035.5;
  localparam real F_CODE  = 55.0;
  localparam real F_SLOPE = 0.0411025376;
  localparam real F_CURVE = 0.000279630563;

  // THRESHOLD
  localparam real THRESHOLD       = -2.09606553;
  localparam real THRESHOLD_SLOPE = -0.0692629484;
  localparam real RESIDUAL_STEP   = 0.0230710727;

  // SWING
  localparam real LEG       = 0.0559973303;
  localparam real KICK      = 0.0153386138;
  localparam real START_NS  = 9.55663334;
  localparam real LEVEL     = 0.0231739881;
  localparam real SWING_MAX = 1.25083591;
endpackage
