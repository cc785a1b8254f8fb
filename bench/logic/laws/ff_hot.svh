// Written by signoff sim signoff/alk_gmc_baseband.toml tune --corner ff_hot --samples 0 -j 1, as gmc_master_laws.svh in its run folder.
// Laws of the master at ff_hot, fitted by bench/tune.py from the block runs.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "ff_hot";

  // FREQUENCY
  localparam real F_HZ    = 19676475.0;
  localparam real F_CODE  = 20.0;
  localparam real F_SLOPE = 0.034622539;
  localparam real F_CURVE = -1.84802238e-05;

  // THRESHOLD
  localparam real THRESHOLD       = -1.78239598;
  localparam real THRESHOLD_SLOPE = -0.0456287598;
  localparam real RESIDUAL_STEP   = 0.0173340109;

  // SWING
  localparam real LEG       = 0.0682385643;
  localparam real KICK      = 0.0139483782;
  localparam real START_NS  = 7.79346417;
  localparam real LEVEL     = 0.054853538;
  localparam real SWING_MAX = 1.0273058;
endpackage
