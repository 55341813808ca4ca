// Step response of the venladder model, written every DECIMATE steps for its frequency response.
module venladder_tb;

  localparam int STEPS = `STEPS;
  localparam int DECIMATE = `DECIMATE;
  localparam real VIN_DC = `VIN_DC;
  localparam real STEP_V = 10e-3;     // small against the 200 mVpp signal, large against rounding

  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin, vout;
  integer record;

  venladder_model #(
`include "params.svh"
  ) dut (
    .clk(clk),
    .rst(rst),
    .vin(vin),
    .vout(vout)
  );

  task automatic cycle();
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  // RESET AT THE DC SOLUTION, THEN THE STEP
  initial begin
    vin = VIN_DC;
    record = $fopen("step.txt", "w");
    repeat (2) cycle();
    rst = 1'b0;
    cycle();
    $fwrite(record, "%.15e\n", vout);
    vin = VIN_DC + STEP_V;
    for (int n = 1; n <= STEPS; n++) begin
      cycle();
      if (n % DECIMATE == 0)
        $fwrite(record, "%.15e\n", vout);
    end
    $fclose(record);
    $finish;
  end

endmodule
