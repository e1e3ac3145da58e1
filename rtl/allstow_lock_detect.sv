// Lock and loss-of-lock detector on the late flag and the divided-clock count.
`timescale 1ns / 1ps

module allstow_lock_detect #(
    parameter int WIDTH = 11
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic             late,
    input  logic [WIDTH-1:0] div_count,
    output logic             lock,
    output logic             lost
);

  localparam int LOCK_CYCLES = 32;
  localparam int LOST_LATE_CYCLES = 4;  // out of the last eight
  localparam int WINDOW_CYCLES = 256;
  localparam int TOLERANCE = 1;  // counts, from the Gray synchroniser

  // LATE FLAG
  // The flag is set by the PFD's window flip-flops, which can switch close
  // to the reference edge when the phase error is near a full cycle.
  logic late_synced;

  allstow_sync u_late_sync (
      .clk      (clk),
      .rst_n    (rst_n),
      .level_in (late),
      .level_out(late_synced)
  );

  logic [4:0] clean_cycles;
  logic [7:0] history;  // newest in bit 0
  logic [3:0] late_cycles;

  always_comb begin
    late_cycles = 4'(late_synced);
    for (int i = 0; i < 7; i++) late_cycles = late_cycles + 4'(history[i]);
  end

  // COUNT CHECKS
  // Lock also needs the divided clock to have advanced once a reference
  // cycle over the clean run, so that a stopped divider can never lock even
  // if late stays low.
  logic [WIDTH-1:0] acquire_start;
  logic [WIDTH-1:0] acquire_count;
  logic             acquire_ok;
  logic [7:0]       window_timer;
  logic [WIDTH-1:0] window_start;
  logic [WIDTH-1:0] window_count;
  logic             frequency_error;
  logic             drop;

  assign acquire_count = div_count - acquire_start;
  assign acquire_ok = (acquire_count >= WIDTH'(LOCK_CYCLES - 1 - TOLERANCE)) &&
      (acquire_count <= WIDTH'(LOCK_CYCLES - 1 + TOLERANCE));

  assign window_count = div_count - window_start;
  assign frequency_error = (window_timer == 8'(WINDOW_CYCLES - 1)) &&
      ((window_count < WIDTH'(WINDOW_CYCLES - TOLERANCE)) ||
       (window_count > WIDTH'(WINDOW_CYCLES + TOLERANCE)));

  // DETECTOR
  // The loss pulse is combinational so that the sticky flag and the output
  // enable fall on the same edge as lock.
  assign drop = active && lock && (late_cycles >= 4'(LOST_LATE_CYCLES) || frequency_error);
  assign lost = drop;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock          <= 1'b0;
      clean_cycles  <= '0;
      acquire_start <= '0;
      history       <= '0;
      window_timer  <= '0;
      window_start  <= '0;
    end else if (!active) begin
      lock         <= 1'b0;
      clean_cycles <= '0;
      history      <= '0;
      window_timer <= '0;
    end else if (!lock) begin
      if (late_synced) begin
        clean_cycles <= '0;
      end else if (clean_cycles == '0) begin
        clean_cycles  <= 5'd1;
        acquire_start <= div_count;
      end else if (clean_cycles == 5'(LOCK_CYCLES - 1)) begin
        clean_cycles <= '0;
        if (acquire_ok) begin
          lock         <= 1'b1;
          history      <= '0;
          window_timer <= '0;
          window_start <= div_count;
        end
      end else begin
        clean_cycles <= clean_cycles + 1'b1;
      end
    end else begin
      history      <= {history[6:0], late_synced};
      window_timer <= window_timer + 1'b1;
      if (window_timer == 8'(WINDOW_CYCLES - 1)) window_start <= div_count;
      if (drop) begin
        lock    <= 1'b0;
        history <= '0;
      end
    end
  end

endmodule
