module rx_elastic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bits_valid,
  input  logic [16:0] bits,
  input  logic [4:0]  count,
  output logic        word_valid,
  output logic [15:0] word,
  output logic [4:0]  level,
  output logic        overlap,
  output logic [7:0]  overlaps
);

  localparam int DEPTH = 16;
  localparam logic [4:0] HALF = 5'd8;

  // gearbox
  logic [31:0] gathered;
  logic [4:0]  gathered_count;
  logic [32:0] joined;
  logic [5:0]  total;
  logic [1:0]  pushes;
  logic [16:0] fresh;

  always_comb begin
    fresh = '0;
    for (int k = 0; k < 17; k++)
      fresh[k] = bits_valid && k < count ? bits[k] : 1'b0;
    joined = {1'b0, gathered} | ({16'd0, fresh} << gathered_count);
    total = {1'b0, gathered_count} + (bits_valid ? {1'b0, count} : 6'd0);
    pushes = total[5:4];
  end

  // store
  logic [15:0] store [DEPTH];
  logic [4:0]  write_pointer;
  logic [4:0]  read_pointer;
  logic        reading;
  logic [4:0]  level_next;
  logic [4:0]  written;
  logic        underflow;
  logic        overflow;

  always_comb begin
    written = write_pointer + {3'd0, pushes};
    underflow = reading && level == 0;
    level_next = written - read_pointer - {4'd0, reading && !underflow};
    overflow = level_next > 5'(DEPTH);
  end

  // a port overlap puts the store back to half full, so the words around it are lost
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gathered <= '0;
      gathered_count <= '0;
      write_pointer <= '0;
      read_pointer <= '0;
      reading <= 1'b0;
      level <= '0;
      word <= '0;
      word_valid <= 1'b0;
      overlap <= 1'b0;
      overlaps <= '0;
    end else begin
      gathered <= joined[31:0] >> {pushes, 4'd0};
      gathered_count <= total[4:0] - {pushes, 4'd0};
      if (pushes != 0)
        store[write_pointer[3:0]] <= joined[15:0];
      if (pushes == 2'd2)
        store[write_pointer[3:0] + 4'd1] <= joined[31:16];
      write_pointer <= written;

      overlap <= underflow || overflow;
      if (underflow || overflow) begin
        read_pointer <= written - HALF;
        level <= HALF;
        word_valid <= 1'b0;
        if (overlaps != 8'hff)
          overlaps <= overlaps + 8'd1;
      end else if (reading) begin
        word <= store[read_pointer[3:0]];
        word_valid <= 1'b1;
        read_pointer <= read_pointer + 5'd1;
        level <= level_next;
      end else begin
        level <= level_next;
        if (level_next >= HALF) begin
          reading <= 1'b1;
          read_pointer <= written - HALF;
          level <= HALF;
        end
      end
    end
  end

endmodule
