// Written by signoff sim signoff/alk_gmc_baseband.toml tune --corner ff_hot --samples 0 -j 1, as gmc_master_laws.svh in its run folder.
// Laws of the master at ff_hot, fitted by bench/tune.py from the block runs.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "ff_hot";

  // FREQUENCY
  localparam real F_HZ    = 19652119.9;
  localparam real F_CODE  = 19.0;
  localparam real F_SLOPE = 0.0364475882;
  localparam real F_CURVE = -2.43765656e-05;

  // THRESHOLD
  localparam real THRESHOLD       = -1.7018147;
  localparam real THRESHOLD_SLOPE = -0.0463434705;
  localparam real RESIDUAL_STEP   = 0.0181911688;

  // SWING
  localparam real LEG       = 0.0671222202;
  localparam real KICK      = 0.0133959474;
  localparam real START_NS  = 99.9516925;
  localparam real LEVEL     = 0.0453407837;
  localparam real SWING_MAX = 1.02689813;
endpackage
