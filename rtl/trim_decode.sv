// Trim code decoder

module trim_decode (
    input  logic [5:0]  trim,
    output logic [63:0] sel
);

  always_comb begin
    sel = '0;
    sel[trim] = 1'b1;
  end

endmodule
