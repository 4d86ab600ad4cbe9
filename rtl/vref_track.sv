// ---------------------------------------------------------------------------
// vref_track.sv      One slicer's vref search and edge tracking
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module vref_track (
  input  logic       clk, rst_n,

  // searches
  input  logic       seek,            // find a passing code from start outward
  input  logic       retrack,         // re-measure both edges from lo and hi
  input  logic [5:0] start,
  input  logic       step,            // a result is ready
  input  logic       pass,

  // widest interval over several delays
  input  logic       best_clear, best_keep, best_use,   // use: lo, hi of the widest

  // code moves
  input  logic       centre,          // code to the centre of lo and hi
  input  logic       recentre,        // code one step toward its target
  input  logic       load,
  input  logic [5:0] load_code,
  input  logic       anchor,          // with load: keep the code's distance above lo
  input  logic       follow,          // target lo plus that distance, not the centre
  input  logic       mark, restore,   // remember and return to a code

  output logic [5:0] code, lo, hi,
  output logic       done, valid, top_open, at_target
);
  typedef enum logic [1:0] {TRACK_DONE, TRACK_SEEK, TRACK_LO, TRACK_HI} state_t;

  state_t      state;
  logic        first, outward, outward_now;
  logic [5:0]  up_next, down_next;     // next seek codes either side
  logic        up_open, down_open, try_up;
  logic        seeded, next_seek;
  logic [5:0]  middle, home, width;
  logic [5:0]  best_lo, best_hi, best_width;
  logic        best_valid, best_top;
  logic signed [6:0] distance;         // anchored code less lo
  logic signed [7:0] above_lo;
  logic [5:0]  followed, target, target_q;

  assign middle      = 6'(({1'b0, lo} + {1'b0, hi}) >> 1);
  assign width       = hi - lo;
  assign done        = (state == TRACK_DONE);
  assign outward_now = first ? pass : outward;

  // A seek meets a noisy interval at its edge, where a second count at the
  // code it found can fail. That code is then dropped and the seek goes on
  // to its next code, instead of ending the search with no interval.
  assign next_seek = !pass && (state == TRACK_SEEK ||
                     (seeded && first && lo == hi && (state == TRACK_LO || state == TRACK_HI)));

  // A followed code outside its own passing interval falls back to the
  // centre to avoid parking the slicer beyond the top edge of a shrinking eye.
  assign above_lo  = $signed({2'b00, lo}) + $signed({distance[6], distance});
  assign followed  = (above_lo < 0) ? 6'd0 : (above_lo > 63) ? 6'd63 : 6'(above_lo);
  assign target    = (follow && followed > lo && (followed < hi || top_open)) ? followed : middle;
  assign at_target = (code == target_q);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= TRACK_DONE;
      first      <= 1'b0;
      outward    <= 1'b0;
      up_next    <= '0;
      down_next  <= '0;
      up_open    <= 1'b0;
      down_open  <= 1'b0;
      try_up     <= 1'b0;
      seeded     <= 1'b0;
      code       <= 6'd46;
      lo         <= 6'd46;
      hi         <= 6'd46;
      valid      <= 1'b0;
      top_open   <= 1'b0;
      home       <= 6'd46;
      distance   <= '0;
      best_lo    <= '0;
      best_hi    <= '0;
      best_width <= '0;
      best_valid <= 1'b0;
      best_top   <= 1'b0;
      target_q   <= 6'd46;
    end else begin
      // The target is registered to keep its adders out of the recentring
      // step. Its inputs are settled a cycle before any recentring begins.
      target_q <= target;

      // start of a search
      if (seek) begin
        state     <= TRACK_SEEK;
        code      <= start;
        up_next   <= start + 6'd1;
        down_next <= start - 6'd1;
        up_open   <= (start != 6'd63);
        down_open <= (start != 6'd0);
        try_up    <= 1'b1;
        seeded    <= 1'b1;
        valid     <= 1'b0;
        top_open  <= 1'b0;
      end else if (retrack) begin
        state    <= TRACK_LO;
        code     <= lo;
        first    <= 1'b1;
        seeded   <= 1'b0;
        top_open <= 1'b0;
      end

      // seek order: start, start + 1, start - 1, start + 2 ...
      else if (step && next_seek) begin
        state <= TRACK_SEEK;
        if (up_open && (try_up || !down_open)) begin
          code    <= up_next;
          up_next <= up_next + 6'd1;
          up_open <= (up_next != 6'd63);
          try_up  <= 1'b0;
        end else if (down_open) begin
          code      <= down_next;
          down_next <= down_next - 6'd1;
          down_open <= (down_next != 6'd0);
          try_up    <= 1'b1;
        end else begin
          state <= TRACK_DONE;
        end
      end

      // one result
      else if (step) begin
        case (state)
          TRACK_SEEK: begin
            state <= TRACK_LO;
            lo    <= code;
            hi    <= code;
            first <= 1'b1;
          end

          TRACK_LO: begin
            first   <= 1'b0;
            outward <= outward_now;
            if (outward_now && pass) begin
              lo <= code;
              if (code == 6'd0) begin
                state <= TRACK_HI;
                code  <= hi;
                first <= 1'b1;
              end else begin
                code <= code - 6'd1;
              end
            end else if (pass || outward_now) begin
              if (pass) lo <= code;
              state <= TRACK_HI;
              code  <= hi;
              first <= 1'b1;
            end else if (code >= hi) begin
              state <= TRACK_DONE;
              valid <= 1'b0;
            end else begin
              code <= code + 6'd1;
            end
          end

          TRACK_HI: begin
            first   <= 1'b0;
            outward <= outward_now;
            if (outward_now && pass) begin
              hi <= code;
              if (code == 6'd63) begin
                state    <= TRACK_DONE;
                valid    <= 1'b1;
                top_open <= 1'b1;
              end else begin
                code <= code + 6'd1;
              end
            end else if (pass || outward_now) begin
              if (pass) hi <= code;
              state <= TRACK_DONE;
              valid <= 1'b1;
            end else if (code <= lo) begin
              state <= TRACK_DONE;
              valid <= 1'b0;
            end else begin
              code <= code - 6'd1;
            end
          end

          default: ;
        endcase
      end

      // widest interval
      else if (best_clear) begin
        best_valid <= 1'b0;
        best_top   <= 1'b0;
      end else if (best_keep) begin
        if (valid && (!best_valid || width > best_width)) begin
          best_valid <= 1'b1;
          best_lo    <= lo;
          best_hi    <= hi;
          best_width <= width;
          best_top   <= top_open;
        end
      end else if (best_use) begin
        valid    <= best_valid;
        lo       <= best_lo;
        hi       <= best_hi;
        top_open <= best_top;
      end

      // code moves
      else if (centre) begin
        code <= middle;
      end else if (recentre && !at_target) begin
        code <= (code < target_q) ? code + 6'd1 : code - 6'd1;
      end else if (load) begin
        code <= load_code;
        if (anchor) distance <= 7'({1'b0, load_code}) - 7'({1'b0, lo});
      end else if (mark) begin
        home <= code;
      end else if (restore) begin
        code <= home;
      end
    end
endmodule
