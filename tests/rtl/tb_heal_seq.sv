// ============================================================================
// tb_heal_seq.sv : heal_seq against the model's half-phase vectors
// ============================================================================
// Run with +vectors=FILE (default build/rtl/heal_seq.vec).  A missing,
// garbled or short file counts as failures.

`timescale 1ns/1ps

module tb_heal_seq;

  // ==========================================================================
  // Bench settings
  // ==========================================================================
  localparam realtime HALF       = 50ns;  // 10 MHz phase clock
  localparam realtime APPLY      = 25ns;
  localparam realtime CHECK      = 45ns;
  localparam int      MIN_HALVES = 700;   // shortest acceptable stimulus

  // ==========================================================================
  // Device under test
  // ==========================================================================
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [9:0]  code  = 'x;
  logic [25:0] en;
  logic        busy, valid;

  heal_seq dut (.clk, .rst_n, .start, .code, .en, .busy, .valid);

  // ==========================================================================
  // Vector loop
  // ==========================================================================
  int          failures        = 0;
  int          unknown_outputs = 0;
  int          checks          = 0;
  int          file, count, fields, half;
  bit          armed           = 1'b0;
  bit          ended           = 1'b0;
  string       path, line;
  logic        v_rst_n, v_start, v_busy, v_valid;
  logic [9:0]  v_code;
  logic [25:0] v_en;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) path = "build/rtl/heal_seq.vec";
    file  = $fopen(path, "r");
    count = 0;

    // --- header ---------------------------------------------------------------
    if (file == 0) begin
      $display("vectors: cannot open %s", path);
      failures += 1;
    end else if (!$fgets(line, file) || $sscanf(line, "heal_seq_vectors %d", count) != 1) begin
      $display("vectors: no header in %s", path);
      failures += 1;
      count = 0;
    end else if (count < MIN_HALVES) begin
      $display("vectors: %0d half-phases, fewer than %0d", count, MIN_HALVES);
      failures += 1;
    end

    // --- one half-phase a line ----------------------------------------------------
    for (half = 0; half < count; half++) begin
      if (!$fgets(line, file)) begin
        $display("vectors: file ends at half-phase %0d of %0d", half, count);
        failures += count - half;
        break;
      end
      fields = $sscanf(line, "%b %b %h %h %b %b", v_rst_n, v_start, v_code, v_en, v_busy, v_valid);
      if (fields != 6) begin
        $display("vectors: garbled line %0d: %s", half + 2, line);
        failures += 1;
        continue;
      end

      clk = (half % 2 == 0);
      #(APPLY);
      rst_n = v_rst_n;
      start = v_start;
      code  = v_code;
      if (!v_rst_n) armed = 1'b1;

      #(CHECK - APPLY);
      checks += 1;
      // Icarus mis-evaluates $isunknown inside &&: reduce with XOR instead
      if (armed && (^{en, busy, valid}) === 1'bx) unknown_outputs += 1;
      if (en !== v_en || busy !== v_busy || valid !== v_valid) begin
        if (failures < 10)
          $display("mismatch at half-phase %0d (%0t): en %h busy %b valid %b, expected %h %b %b",
                   half, $realtime, en, busy, valid, v_en, v_busy, v_valid);
        failures += 1;
      end
      #(HALF - CHECK);
    end

    // --- trailer ------------------------------------------------------------------
    if (file != 0) begin
      ended = $fgets(line, file) && line.substr(0, 2) == "end";
      if (count > 0 && !ended) begin
        $display("vectors: no end line after %0d half-phases", count);
        failures += 1;
      end
      $fclose(file);
    end

    if (!armed) failures += 1;            // reset never applied

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
