// mdll_regs: the register block, REF domain: a synchronous write port, a registered read port, and
// reset-value straps.
//
// Straps: a register that has not been written since reset reads, and acts with, the value of its
// strap pins (nsel, manual mode, manual band, manual code, settle count); the first write to it sets
// its written flag and its value from then on. The flags reset to 0 and the fields are a multiplexer
// after them, so every flop resets to a constant (no flop is loaded asynchronously from a pin) and the
// strap values act from the moment reset is asserted, before any clock edge. A strap that changes
// while its register is unwritten changes the field at once (a bench may drive straps as levels).
//
// Map (addr[3:0], data 8 bits; fields not listed read 0; reset values in brackets)
//   0x0 CTRL    rw  [1:0] nsel      N select: 0, 1, 2 -> N = 8, 9, 10 (3 acts as 0)   [strap_nsel]
//                   [2]   manual    1: manual band and DAC start code, no band search  [strap_manual]
//                   [3]   standby   standby request (ORed with the standby_req pin)   [0]
//                   [4]   recal     write 1: restart the start-up sequence (reads 0)  [0]
//   0x1 GAIN    rw  [2:0] gain_final  final integrator step exponent (2^g / 256 LSB)  [2]
//                   [6:4] wake_shift  integrator step exponent on re-closing after wake
//                                     or reference loss                                [5]
//   0x2 SETTLE  rw  [7:0] bias-settle count, REF cycles from EN = 1 to RUN = 1         [strap_settle]
//   0x3 MBAND   rw  [4:0] manual band                                                  [strap_band]
//   0x4 MCODE   rw  [4:0] manual DAC start code                                        [strap_code]
//   0x5 ACODE   rw  [4:0] DAC start code after a band search when bit 5 is set          [16]
//                   [5]   fixed     1: no code search, the loop starts at ACODE[4:0];
//                                   0: the code search chooses the start code          [0]
//                   [7:6] boost     acquisition: DAC code offset (LSB) while the loop waits for
//                                   injection to capture after each close; 0: none    [2]
//   0x6 KICK    rw  [4:0] amount: LSB a kick adds to the DAC code for one REF cycle    [KICK_RESET]
//   0x8 STATUS  ro  [0] lock  [1] ref_lost (synchronised to REF)  [2] cal_fail  [3] in standby
//                   [4] loop closed  [5] integrator step final
//   0x9 BAND    ro  [4:0] band code at the pins
//   0xA STATE   ro  [3:0] sequencer state (mdll_ctrl)
//   0xB DAC     ro  [4:0] DAC code at the pins (as the REF domain sees it)
// rdata is registered: it shows the register at addr one REF edge later.
//
// Ports (REF domain)
//   clk, rst_n     REF, active-low asynchronous reset
//   we, addr, wdata  write port: written on the REF rising edge with we = 1
//   rdata          read port
//   strap_*        reset-value straps (static pins)
//   st_*           status inputs for the read-only registers
//   nsel .. kick   the fields as the logic uses them
//   recal          one-cycle pulse on a write of CTRL with bit 4 set
module mdll_regs #(
    parameter logic [4:0] KICK_RESET = 5'd4   // reset value of KICK.amount (mdll_ctrl's parameter KICK)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic [1:0] strap_nsel,
    input  logic       strap_manual,
    input  logic [4:0] strap_band,
    input  logic [4:0] strap_code,
    input  logic [7:0] strap_settle,
    input  logic [5:0] st_flags,     // {at_final, loop closed, standby, cal_fail, ref_lost, lock}
    input  logic [4:0] st_band,
    input  logic [3:0] st_state,
    input  logic [4:0] st_dac,
    output logic [1:0] nsel,
    output logic       manual,
    output logic       standby,
    output logic       recal,
    output logic [2:0] gain_final,
    output logic [2:0] wake_shift,
    output logic [7:0] settle,
    output logic [4:0] mband,
    output logic [4:0] mcode,
    output logic [4:0] acode,
    output logic       acode_fixed,
    output logic [1:0] boost,
    output logic [4:0] kick
);
  localparam logic [3:0] A_CTRL = 4'h0, A_GAIN = 4'h1, A_SETTLE = 4'h2, A_MBAND = 4'h3,
                         A_MCODE = 4'h4, A_ACODE = 4'h5, A_KICK = 4'h6, A_STATUS = 4'h8, A_BAND = 4'h9,
                         A_STATE = 4'hA, A_DAC = 4'hB;

  // GAIN, ACODE and KICK hold their value XORed with its reset value, so that their flops reset to 0 too.
  logic [3:0] ctrl_q;       // {standby, manual, nsel}
  logic       ctrl_wr;
  logic [5:0] gain_x;       // {wake_shift, gain_final} ^ reset value
  logic [7:0] settle_q;
  logic       settle_wr;
  logic [4:0] mband_q, mcode_q;
  logic       mband_wr, mcode_wr;
  logic [7:0] acode_x;      // {boost, acode_fixed, acode} ^ {2, 0, 16}
  logic [4:0] kick_x;       // kick ^ KICK_RESET

  localparam logic [5:0] GAIN_RESET  = {3'd5, 3'd2};
  localparam logic [7:0] ACODE_RESET = {2'd2, 1'b0, 5'd16};

  assign nsel       = ctrl_wr ? ctrl_q[1:0] : strap_nsel;
  assign manual     = ctrl_wr ? ctrl_q[2] : strap_manual;
  assign standby    = ctrl_q[3];
  assign {wake_shift, gain_final} = gain_x ^ GAIN_RESET;
  assign settle     = settle_wr ? settle_q : strap_settle;
  assign mband      = mband_wr ? mband_q : strap_band;
  assign mcode      = mcode_wr ? mcode_q : strap_code;
  assign {boost, acode_fixed, acode} = acode_x ^ ACODE_RESET;
  assign kick       = kick_x ^ KICK_RESET;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_q    <= '0;
      ctrl_wr   <= 1'b0;
      recal     <= 1'b0;
      gain_x    <= '0;
      settle_q  <= '0;
      settle_wr <= 1'b0;
      mband_q   <= '0;
      mband_wr  <= 1'b0;
      mcode_q   <= '0;
      mcode_wr  <= 1'b0;
      acode_x   <= '0;
      kick_x    <= '0;
      rdata     <= '0;
    end else begin
      recal <= 1'b0;
      if (we) begin
        case (addr)
          A_CTRL: begin
            ctrl_q  <= wdata[3:0];
            ctrl_wr <= 1'b1;
            recal   <= wdata[4];
          end
          A_GAIN:   gain_x <= {wdata[6:4], wdata[2:0]} ^ GAIN_RESET;
          A_SETTLE: begin settle_q <= wdata;      settle_wr <= 1'b1; end
          A_MBAND:  begin mband_q  <= wdata[4:0]; mband_wr  <= 1'b1; end
          A_MCODE:  begin mcode_q  <= wdata[4:0]; mcode_wr  <= 1'b1; end
          A_ACODE:  acode_x <= wdata ^ ACODE_RESET;
          A_KICK:   kick_x  <= wdata[4:0] ^ KICK_RESET;
          default: ;
        endcase
      end
      case (addr)
        A_CTRL:   rdata <= {4'd0, standby, manual, nsel};
        A_GAIN:   rdata <= {1'b0, wake_shift, 1'b0, gain_final};
        A_SETTLE: rdata <= settle;
        A_MBAND:  rdata <= {3'd0, mband};
        A_MCODE:  rdata <= {3'd0, mcode};
        A_ACODE:  rdata <= {boost, acode_fixed, acode};
        A_KICK:   rdata <= {3'd0, kick};
        A_STATUS: rdata <= {2'd0, st_flags};
        A_BAND:   rdata <= {3'd0, st_band};
        A_STATE:  rdata <= {4'd0, st_state};
        A_DAC:    rdata <= {3'd0, st_dac};
        default:  rdata <= 8'd0;
      endcase
    end
  end

endmodule
