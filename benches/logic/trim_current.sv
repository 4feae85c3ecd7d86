// Trim network current model

module trim_current #(
    parameter real MID_CURRENT_UA = 10.0
) (
    input  logic [63:0] sel,
    output real         current_ua
);

  localparam int CODES = 64;
  localparam int FIXED_UNITS = 74;
  localparam int MID_CODE = 32;

  // units left in R1 and in each R2 by one tap
  function automatic int units(input int code);
    return FIXED_UNITS + CODES - 1 - code;
  endfunction

  // Every extra tap shorts the strings below the highest one, so the highest selected code sets the
  // current. With no tap the loop has no sense node and is taken as off. An unknown select gives no
  // current, so that a bench which only looked at the current would still see it.
  always @* begin
    current_ua = 0.0;
    for (int code = 0; code < CODES; code++)
      if (sel[code] === 1'b1)
        current_ua = MID_CURRENT_UA * units(MID_CODE) / units(code);
    if ($isunknown(sel))
      current_ua = 0.0;
  end

endmodule
