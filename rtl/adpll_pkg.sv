// Number formats, limits and states shared by the loop logic.

package adpll_pkg;

  // FORMATS
  localparam int PhaseW    = 21;  // Q5.16
  localparam int ProdW     = 38;  // Q5.16 x Q9.7, signed
  localparam int TotalW    = 52;  // fine codes, LSB 2^-33, signed
  localparam int IntegW    = 41;  // integral path, [-128, 128) fine codes, signed
  localparam int IntegFrac = 33;
  localparam int OtwW      = 14;  // Q6.8 fine codes
  localparam int SpacingW  = 14;  // Q6.8 fine codes
  localparam int FreqW     = 24;  // sum of 8 phase steps
  localparam int AccW      = 27;  // sum of up to 32 phase steps
  localparam int DiffW     = 28;
  localparam int TableN    = 32;

  localparam logic signed [TotalW-1:0] IntegMax = (TotalW'(1) <<< (IntegFrac + 7)) - 1;
  localparam logic signed [TotalW-1:0] IntegMin = -(TotalW'(1) <<< (IntegFrac + 7));

  // STATES
  typedef enum logic [3:0] {
    StReset  = 4'd0,
    StSearch = 4'd1,
    StTable  = 4'd2,
    StChoose = 4'd3,
    StNorm16 = 4'd4,
    StNorm48 = 4'd5,
    StDivide = 4'd6,
    StPreset = 4'd7,
    StFill   = 4'd8,
    StTrack  = 4'd9,
    StFail   = 4'd10
  } state_e;

endpackage
