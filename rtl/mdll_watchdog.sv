// mdll_watchdog: loss-of-reference watchdog, clocked by DIV (RING/N), the clock that still runs when
// REF is gone.
//
// Function
//   The REF domain counts REF's rising edges (cnt_r) and falling edges (cnt_f) in two 4-bit gray
//   counters (mdll_graycnt). Each is synchronised here by two DIV flops per bit (r1, r2; f1, f2) and
//   compared with its value one DIV edge before (r3, f3):
//       seen = (r2 != r3) | (f2 != f3)     a REF edge, of either polarity, reached this DIV period
//   A gray count, not a toggle: a DIV period slower than REF holds several REF edges, and an even
//   number of toggles would read as none; a 4-bit count only aliases when a DIV period holds a
//   multiple of 16 REF edges of one polarity (DIV under REF/16; the slowest band runs at about REF/4).
//   Only one bit of a gray count changes at a REF edge and REF's edges lie 5 ns apart, so a DIV edge
//   reads either the old or the new count, never a mixture.
//   Any interval longer than half a reference period (plus the flops' metastability window) holds a
//   REF edge, so while REF runs every DIV period shows seen = 1 whenever DIV is slower than about twice
//   REF. Metastability only moves an edge to the next DIV period; two REF edges half a period apart
//   cannot both be moved out of the same DIV period of about one reference period.
//   Loss: lost rises at the first DIV edge that ends a period without a REF edge (tight = 1, the loop's
//   states, where DIV is within a few percent of REF), or the LOOSE-th such period in a row (tight = 0:
//   the band search, where DIV may run at up to about 2.5 times REF and one DIV period can hold no REF
//   edge).
//   Timing (tight): let the last REF edge be at 0 and the next DIV rising edge at d (0 < d <= T_div).
//   r1/f1 take the count at d, r2/f2 at d + T_div, seen = 1 over (d + T_div, d + 2 T_div) and
//   0 after d + 2 T_div, so lost rises at d + 3 T_div. In lock the DIV rising edge comes about 0.56 to
//   0.67 of a reference period after REF's rising edge (DIV = NOT q3 of the counter's Johnson state:
//   5 or 6 ring cycles after t0, circuits/mdll_count.sp) and 0.06 to 0.17 of a period after REF's falling
//   edge, so the flag comes 3.6 to 3.7 reference periods after a last rising edge (REF stopped high)
//   and 3.1 to 3.2 after a last falling edge, for a DIV at REF's rate (within 3% of it, as on frozen
//   codes); within the specification's 4 periods. For any other DIV phase the bound is 4 T_div.
//   REF stopped low: the 3.1 to 3.2 periods do not hold. Before the flag the select counter's windows
//   still open, and the mux's select latch (circuits/mdll_mux.sp, its header) opens on RING's fall
//   while REF is low and holds the window until its time-out, so each DIV period before the flag is
//   longer by its stretched window, and the flag comes later.
//   Arming: after reset (and after every ring restart: the DIV domain is reset while RUN = 0) the
//   synchronisers hold stale or zero values for up to three DIV edges. The watchdog arms only after
//   ARM consecutive periods with seen = 1, so that a stale pipeline never flags a loss.
//   Clearing: once lost, it clears only when REF is seen again for PRESENT consecutive DIV periods AND
//   the REF domain acknowledges (ack, synchronised here): ack = 1 means the REF domain has seen the loss
//   (through its own synchroniser of lost) and has taken injection down itself. Until then lost keeps
//   INJ gated (mdll_ctrl: inj = inj_q & ~lost), so the pin never pulses high on REF's return.
//
// Ports (DIV domain unless stated)
//   clk     DIV, rising edge
//   rst_n   the DIV domain's reset (active low; asserted while RUN = 0 or rst_n)
//   cnt_r   REF-domain gray count of REF's rising edges (asynchronous here)
//   cnt_f   REF-domain gray count of REF's falling edges (asynchronous here)
//   tight   REF-domain level: 1 = the loop's states, a single empty DIV period flags loss
//   ack     REF-domain level: the REF domain has seen lost and holds injection off
//   lost    reference lost (registered, DIV domain)
//   armed   the watchdog is armed (status, for tests)
module mdll_watchdog #(
    parameter int LOOSE   = 4,   // empty DIV periods in a row that flag loss when tight = 0
    parameter int ARM     = 4,   // periods with seen = 1 in a row before the watchdog arms
    parameter int PRESENT = 2    // periods with seen = 1 in a row before lost may clear
) (
    input  logic clk,
    input  logic rst_n,
    input  logic [3:0] cnt_r,
    input  logic [3:0] cnt_f,
    input  logic tight,
    input  logic ack,
    output logic lost,
    output logic armed
);
  logic [3:0] r1, r2, r3, f1, f2, f3;   // 1, 2: synchroniser; 3: the value one DIV edge before
  logic       tight_s, ack_s;
  logic [2:0] miss;          // consecutive periods without a REF edge (saturating)
  logic [2:0] hits;          // consecutive periods with a REF edge (saturating)
  logic       seen;

  mdll_sync #(.W(2)) u_sync (.clk(clk), .rst_n(rst_n), .d({tight, ack}), .q({tight_s, ack_s}));

  assign seen = (r2 != r3) | (f2 != f3);

  logic set_lost, clr_lost;
  assign set_lost = armed && !seen && (tight_s || (miss >= 3'(LOOSE - 1)));
  assign clr_lost = lost && seen && (hits >= 3'(PRESENT - 1)) && ack_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r1    <= '0;
      r2    <= '0;
      r3    <= '0;
      f1    <= '0;
      f2    <= '0;
      f3    <= '0;
      miss  <= '0;
      hits  <= '0;
      lost  <= 1'b0;
      armed <= 1'b0;
    end else begin
      r1 <= cnt_r;
      r2 <= r1;
      r3 <= r2;
      f1 <= cnt_f;
      f2 <= f1;
      f3 <= f2;
      if (seen) begin
        miss <= '0;
        if (hits != 3'd7) hits <= hits + 3'd1;
      end else begin
        hits <= '0;
        if (miss != 3'd7) miss <= miss + 3'd1;
      end
      if (seen && hits >= 3'(ARM - 1)) armed <= 1'b1;
      if (set_lost)      lost <= 1'b1;
      else if (clr_lost) lost <= 1'b0;
    end
  end

endmodule
