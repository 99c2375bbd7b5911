// Free-running gray-coded count of clk_cnt edges for the band search.
module ctrl_edge_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk_cnt,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // The gray value is held in its own flops so that exactly one bit changes per edge.
  always_ff @(posedge clk_cnt or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
