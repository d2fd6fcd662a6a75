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

  // pump trim by band, band 0 first, 4 bits a band, from runs/gain-crossings/table.py: Icp*R*k_p, with k_p the
  // slope at vp = vref at the lock code of each N from 8 to 16, within 0.295 to 0.42 (the model's 3 to 5 MHz)
  // at tt, slow, fast and every crossing of supply and temperature with typical, slow and fast transistors
  // (run gain-crossings). The pump's unit rises with temperature and falls with the supply, as the ring's gain to
  // its current falls and rises, so one entry a band serves every temperature. The entries fall toward the
  // higher bands, where the ring runs slower and its gain to its current is higher
  localparam logic [127:0] TYPICAL = {
    4'd11, 4'd11, 4'd11, 4'd10, 4'd10, 4'd10, 4'd10, 4'd9,
    4'd10, 4'd9, 4'd9, 4'd9, 4'd9, 4'd9, 4'd8, 4'd9,
    4'd10, 4'd8, 4'd9, 4'd9, 4'd8, 4'd8, 4'd9, 4'd10,
    4'd9, 4'd8, 4'd8, 4'd9, 4'd9, 4'd8, 4'd8, 4'd8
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
