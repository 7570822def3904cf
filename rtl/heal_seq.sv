// ============================================================================
// heal_seq.sv : HEAL conversion sequencer, dual-edge switch enables
// ============================================================================
// Each enable word is held in a rising-edge register and a falling-edge
// register and leaves as their XOR.  Only one of the two registers changes
// at any clock edge, so every output bit is a single XOR with one moving
// input and cannot glitch.
//
// rst_n is not synchronised.  While the sequencer sits in reset or idle and
// start is low, every register's D input equals its reset value, so a
// release close to a clock edge cannot upset the state.  start must be low
// at the first rising edge after rst_n rises.

`timescale 1ns/1ps

module heal_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  code,
    output logic [25:0] en,
    output logic        busy,
    output logic        valid
);

  // ==========================================================================
  // Enable bits and phase plan
  // ==========================================================================
  localparam int RST = 0;
  localparam int T1V = 1;                 // T2V = 2
  localparam int T1X = 3;                 // T2X = 4
  localparam int TJ  = 5;
  localparam int B1R = 6;                 // B2R = 7
  localparam int B1V = 8;                 // B2V = 9
  localparam int B1O = 10;                // B2O = 11
  localparam int B3O = 12;
  localparam int B3V = 13;
  localparam int HA  = 14;                // hav hax hai hao
  localparam int HB  = 18;                // hbv hbx hbi hbo
  localparam int HR  = 22;                // Cr to the hold stage's Vcm
  localparam int CS  = 23;                // OTA1 chopper straight
  localparam int CX  = 24;                // OTA1 chopper crossed
  localparam int WI  = 25;                // tracking band-limit bypass

  localparam logic [5:0] RE2    = 6'd21;
  localparam logic [5:0] CROSS  = 6'd26;  // pass-2 slot 3
  localparam logic [5:0] O1     = 6'd42;
  localparam logic [5:0] O2     = 6'd43;
  localparam logic [5:0] O2_END = 6'd45;  // O2 takes three phases
  localparam logic [5:0] FREEZE = 6'd46;
  localparam logic [5:0] SWAP   = 6'd47;
  localparam logic [5:0] SETTLE = 6'd48;  // OUT settles, valid still low
  localparam logic [5:0] VALID  = 6'd49;
  localparam logic [5:0] LAST   = 6'd49;
  localparam logic [5:0] FIRST_CR = 6'd2;  // Cr on vcmh, first conversion

  // hold capacitor switch groups, {o, i, x, v}
  localparam logic [3:0] HOLDS  = 4'b1010;
  localparam logic [3:0] RESETS = 4'b0001;
  localparam logic [3:0] TRACKS = 4'b0101;
  localparam logic [3:0] FROZEN = 4'b0100;
  localparam logic [3:0] LEAVING = 4'b1001;
  localparam logic [3:0] FLOATS = 4'b0000;

  localparam logic [25:0] IDLE_WORD =
      (26'd1 << RST) | (26'd3 << T1V) | (26'd3 << T1X) | (26'd3 << B1V) | (26'd1 << B3O)
      | (26'(HOLDS) << HA) | (26'(TRACKS) << HB) | (26'd1 << HR) | (26'd1 << CS);
  localparam logic [25:0] CORE_BITS = 26'h0003fff;

  // ==========================================================================
  // Closed switches of one half-phase
  // ==========================================================================
  // Capacitors are coded 0 for C1 and 1 for C2, so that T1V + cap is the
  // index of the matching C2 bit.
  function automatic logic [25:0] enables(
      input logic [5:0] phase,
      input logic       half,
      input logic [9:0] bits,
      input logic       sel,
      input logic       converting,
      input logic       first);
    logic [25:0] word;
    logic [3:0]  old_hold, new_hold;
    logic [4:0]  step;
    logic [3:0]  slot;                    // slot - 1
    logic [1:0]  quarter;                 // quarter - 1
    logic        cap_a, cap_b, transfer, emptied, bit_one, crossed;

    word = '0;

    // --- core ---------------------------------------------------------------
    // The core keeps O2 through the swap: its move to idle dumps charge
    // into Vcm, which the old hold capacitor's top meets in the swap.
    if (!converting || phase > SWAP) begin
      word = IDLE_WORD & CORE_BITS;
    end else if (phase == O1) begin
      word[T1V] = 1'b1;  word[T1V + 1] = 1'b1;
      word[B1V] = 1'b1;  word[B1V + 1] = 1'b1;
      word[B3O] = 1'b1;
    end else if (phase > O1) begin
      word[T1X] = 1'b1;  word[T1X + 1] = 1'b1;
      word[B1O] = 1'b1;  word[B1O + 1] = 1'b1;
      if (phase == O2 && !half) word[B3O] = 1'b1;
      else                      word[B3V] = 1'b1;
    end else begin
      cap_a = (phase >= RE2);
      cap_b = !cap_a;
      step  = (phase >= RE2) ? 5'(phase - RE2) : phase[4:0];
      word[B3O] = 1'b1;

      if (step == 5'd0) begin
        word[T1V + cap_a] = 1'b1;  word[B1R + cap_a] = 1'b1;
        word[T1V + cap_b] = 1'b1;  word[B1V + cap_b] = 1'b1;
        if (!cap_a) word[RST] = 1'b1;
      end else begin
        slot     = 4'((step - 5'd1) >> 1);
        quarter  = {step[0] == 1'b0, half};
        transfer = slot[0] ? cap_a : cap_b;
        emptied  = (slot == 4'd0 || slot[0]) ? cap_b : cap_a;
        bit_one  = bits[4'd9 - slot];

        // A keeps Vr until the first share
        if (slot == 4'd0 && quarter == 2'd0) begin
          word[B1R + cap_a] = 1'b1;  word[B1V + cap_b] = 1'b1;
        end else begin
          word[B1V] = 1'b1;  word[B1V + 1] = 1'b1;
        end

        case (quarter)
          2'd0:    word[T1V + emptied] = 1'b1;
          2'd1:    word[TJ] = 1'b1;
          2'd2:    word[(bit_one ? T1X : T1V) + transfer] = 1'b1;
          default: word[T1X + transfer] = 1'b1;
        endcase
      end
    end

    // --- OTA1 chopper ---------------------------------------------------------
    // Crossed from the share of pass-2 slot 3, while X holds C3 alone, to
    // the idle phase after the swap, so that OTA1's offset enters the
    // conversion with weights that sum to about zero.
    crossed = converting && ((phase == CROSS && half) || (phase > CROSS && phase < SETTLE)
                             || (phase == SETTLE && !half));
    word[CS] = !crossed;
    word[CX] = crossed;

    // --- track-and-hold -------------------------------------------------------
    // The old capacitor holds OUT until the swap. The new one's top freezes
    // a phase earlier; at the swap its bottom meets OUT and its top X2,
    // while the old top leaves X2 for Vcm and the old bottom stays on OUT
    // for half a phase, so no top floats while its bottom moves.
    // X2 has no DC path, and through a long idle its leakage takes OTA2's
    // output to ground and X2 up to 0.6 V. Idle therefore keeps the other
    // capacitor tracking IN, and the first start flips sel: at its
    // reference phase that capacitor takes over OTA2's loop and X2 returns
    // to Cr's level long before the swap. The idle holder then floats
    // until it tracks: with its top sent to Vcm its bottom went 0.16 V
    // below ground at ff_1v32_105 and came back over some 2 us through
    // the off switches and junctions on it.
    if (!converting) begin
      old_hold = HOLDS;    new_hold = TRACKS;
    end else if (phase < O1) begin
      old_hold = HOLDS;    new_hold = first ? FLOATS : RESETS;
    end else if (phase < FREEZE) begin
      old_hold = HOLDS;    new_hold = TRACKS;
    end else if (phase == FREEZE) begin
      old_hold = HOLDS;    new_hold = FROZEN;
    end else if (phase == SWAP && !half) begin
      old_hold = LEAVING;  new_hold = HOLDS;
    end else begin
      old_hold = RESETS;   new_hold = HOLDS;
    end
    word[HA +: 4] = sel ? new_hold : old_hold;
    word[HB +: 4] = sel ? old_hold : new_hold;

    // Cr samples the hold stage's Vcm from the swap to the middle of the
    // phase in which valid rises, and floats while OUT is held, so that
    // both OTA2 inputs droop alike. Freezing it while OTA2 still settled
    // from the swap kept part of the step: with the earlier OTA 0.7 LSB of
    // history at ss frozen 50 ns after the swap; with the chopper OTA
    // 0.3 LSB frozen at 150 ns, 0.2 LSB at 200 ns, 0.07 LSB at 250 ns (hold
    // stage alone). Sampling it before the swap let the old capacitor's
    // droop through to OUT. In the first conversion after reset it also
    // samples through phases 0 and 1: left floating, it went down with X2
    // and OTA2's output stayed at ground (hold stage alone, 3 ms idle at
    // ff_1v32_105).
    word[HR] = !converting || (first && phase < FIRST_CR) || phase == SWAP || phase == SETTLE
               || (phase == VALID && !half);

    // The tracking capacitor follows OUT1's steps through the bypass and
    // sees it through the band limit alone for O2's last phase.
    word[WI] = converting && phase >= O1 && phase < O2_END;

    return word;
  endfunction

  // ==========================================================================
  // Conversion state, rising edge
  // ==========================================================================
  logic       running, pending, sel, first;
  logic [5:0] phase;
  logic [9:0] buffered, latched;

  logic       running_next, sel_next, first_next;
  logic [5:0] phase_next;
  logic [9:0] latched_next;

  always_comb begin
    running_next = running;
    sel_next     = sel;
    first_next   = first;
    phase_next   = phase;
    latched_next = latched;

    // the buffer is latched at each reference phase
    if (running) begin
      if (phase == LAST) begin
        phase_next   = '0;
        latched_next = buffered;
        sel_next     = !sel;
        first_next   = 1'b0;
      end else begin
        phase_next   = phase + 6'd1;
      end
    end else if (pending) begin
      // the first start swaps the hold capacitors too (track-and-hold)
      running_next = 1'b1;
      phase_next   = '0;
      latched_next = buffered;
      sel_next     = !sel;
      first_next   = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running  <= 1'b0;
      pending  <= 1'b0;
      sel      <= 1'b0;
      first    <= 1'b0;
      phase    <= '0;
      buffered <= '0;
      latched  <= '0;
    end else begin
      running  <= running_next;
      pending  <= start && !running && !pending;
      sel      <= sel_next;
      first    <= first_next;
      phase    <= phase_next;
      latched  <= latched_next;
      if (start) buffered <= code;
    end
  end

  // ==========================================================================
  // Status, rising edge
  // ==========================================================================
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      valid <= 1'b0;
    end else if (running_next) begin
      busy  <= (phase_next < SETTLE);
      if (phase_next == SWAP)       valid <= 1'b0;
      else if (phase_next >= VALID) valid <= 1'b1;
    end
  end

  // ==========================================================================
  // Enables, dual-edge register
  // ==========================================================================
  logic [25:0] en_rise, en_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_rise <= IDLE_WORD;
    else        en_rise <= enables(phase_next, 1'b0, latched_next, sel_next, running_next, first_next) ^ en_fall;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) en_fall <= '0;
    else        en_fall <= enables(phase, 1'b1, latched, sel, running, first) ^ en_rise;
  end

  assign en = en_rise ^ en_fall;

endmodule
