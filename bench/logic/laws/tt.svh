// Written by signoff sim signoff/alk_gmc_baseband.toml tune --corner tt --samples 0 -j 1, as gmc_master_laws.svh in its run folder.
// Laws of the master at tt, fitted by bench/tune.py from the block runs.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "tt";

  // FREQUENCY
  localparam real F_HZ    = 20046212.8;
  localparam real F_CODE  = 40.0;
  localparam real F_SLOPE = 0.0384065262;
  localparam real F_CURVE = 0.000145427981;

  // THRESHOLD
  localparam real THRESHOLD       = -2.07127314;
  localparam real THRESHOLD_SLOPE = 0.0;
  localparam real RESIDUAL_STEP   = 0.0209419913;

  // SWING
  localparam real LEG       = 0.0589930422;
  localparam real KICK      = 0.0148032298;
  localparam real START_NS  = 8.30795584;
  localparam real LEVEL     = 0.0374358671;
  localparam real SWING_MAX = 1.16083417;
endpackage
