// Written by signoff sim signoff/alk_gmc_baseband.toml tune --corner tt --samples 0 -j 1, as gmc_master_laws.svh in its run folder.
// Laws of the master at tt, fitted by bench/tune.py from the block runs.
`timescale 1ns/1ps
package gmc_master_laws;
  localparam string CORNER = "tt";

  // FREQUENCY
  localparam real F_HZ    = 19952139.4;
  localparam real F_CODE  = 38.0;
  localparam real F_SLOPE = 0.0406378476;
  localparam real F_CURVE = 0.000168779633;

  // THRESHOLD
  localparam real THRESHOLD       = -1.95170505;
  localparam real THRESHOLD_SLOPE = 0.0;
  localparam real RESIDUAL_STEP   = 0.0222240189;

  // SWING
  localparam real LEG       = 0.0657736685;
  localparam real KICK      = 0.013449922;
  localparam real START_NS  = 145.350679;
  localparam real LEVEL     = 0.0388256746;
  localparam real SWING_MAX = 1.15494247;
endpackage
