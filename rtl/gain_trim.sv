`timescale 1ns/1ps

module gain_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] band_next,
  input  logic       write,
  input  logic [4:0] write_entry,
  input  logic [3:0] write_value,
  input  logic [4:0] read_entry,
  output logic [3:0] read_value,
  output logic [3:0] trim
);

  // pump trim at the typical corner, band 0 first, 4 bits a band; Icp*R*k_p near 0.34 with
  // k_p measured in each band at tt (run osc-bands-tt), 0.215 /V in band 0 to 0.250 /V in band 31
  localparam logic [127:0] TYPICAL = {
    4'd11, 4'd11, 4'd10, 4'd10, 4'd10, 4'd10, 4'd9, 4'd9,
    4'd9, 4'd9, 4'd9, 4'd9, 4'd9, 4'd9, 4'd9, 4'd9,
    4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8,
    4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8
  };

  logic [3:0] entries [0:31];

  assign read_value = entries[read_entry];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int entry = 0; entry < 32; entry++)
        entries[entry] <= TYPICAL[127 - 4 * entry -: 4];
      trim <= TYPICAL[127 - 4 * 16 -: 4];
    end else begin
      if (write)
        entries[write_entry] <= write_value;
      trim <= (write && write_entry == band_next) ? write_value : entries[band_next];
    end
  end

endmodule
