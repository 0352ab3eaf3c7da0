// ════════════════════════════════════════════════════════════════════════════
//  txc_cal.sv             sequencer, band search and gain normalization
// ════════════════════════════════════════════════════════════════════════════

module txc_cal (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        en_level,
  input  logic        inj_level,
  input  logic        track_level,
  input  logic        cmd_pulse,
  input  logic        cmd_search,
  input  logic        cmd_norm,
  input  logic        band_write,
  input  logic [6:0]  band_wdata,
  input  logic        fine_write,
  input  logic [9:0]  fine_wdata,
  input  logic        ki_write,
  input  logic [9:0]  ki_wdata,
  input  logic [11:0] count_now,
  input  logic [9:0]  filter_fine,

  output logic        en,
  output logic        divhold,
  output logic        inj_en,
  output logic        hold,
  output logic        pdrst,
  output logic [6:0]  band,
  output logic [9:0]  fine,
  output logic        track,
  output logic        load,
  output logic        track_enter,

  output logic [6:0]  band_value,
  output logic [9:0]  preset_value,
  output logic [9:0]  ki_value,
  output logic [11:0] count_value,
  output logic [12:0] gain_value,
  output logic        busy,
  output logic        band_done,
  output logic        band_fail,
  output logic        norm_done,
  output logic        norm_fail,
  output logic        searching,
  output logic        normalizing,
  output logic        off
);

  localparam logic [7:0]  STARTUP_LAST = 8'd249;
  localparam logic [2:0]  SETTLE_LAST  = 3'd7;
  localparam logic [9:0]  MID_CODE     = 10'd512;
  localparam logic [9:0]  LOW_CODE     = 10'd64;
  localparam logic [9:0]  HIGH_CODE    = 10'd960;
  localparam logic [11:0] BAND_TARGET  = 12'd256;
  localparam logic [11:0] BAND_LIMIT   = 12'd7;
  localparam logic [23:0] KI_PRODUCT   = 24'd8832;
  localparam logic [9:0]  KI_MIN       = 10'd77;
  localparam logic [9:0]  KI_MAX       = 10'd169;

  typedef enum logic [2:0] {
    OFF, START, IDLE, SEARCH, NORM, ENGAGE, TRACK
  } state_t;

  typedef enum logic [1:0] {
    MEASURE_IDLE, MEASURE_SETTLE, MEASURE_WINDOW
  } measure_t;

  state_t      state;
  measure_t    measure;
  logic [7:0]  timer;
  logic [3:0]  step;
  logic [9:0]  window_last;
  logic [9:0]  window_timer;
  logic [11:0] count_start;
  logic [11:0] measured;
  logic        measure_done;

  logic [6:0]  result;
  logic [6:0]  best_band;
  logic [11:0] best_error;
  logic [11:0] best_count;
  logic [11:0] count_low;
  logic [9:0]  ki_next;
  logic        use_filter;
  logic [9:0]  code;

  logic        divide_start;
  logic [23:0] dividend;
  logic [9:0]  divisor;
  logic        divide_done;
  logic [23:0] quotient;

  txc_divide #(.DIVIDEND_WIDTH(24), .DIVISOR_WIDTH(10)) divide (
    .clk, .rst_n,
    .start(divide_start), .dividend, .divisor,
    .done(divide_done), .quotient
  );

  // ── Count decisions ────────────────────────────────────────────────────────

  logic        tracking_wanted;
  logic [6:0]  kept;
  logic [11:0] error;
  logic        better;
  logic [6:0]  final_band;
  logic [11:0] final_count;
  logic [11:0] final_error;

  assign tracking_wanted = inj_level && track_level;
  assign kept            = measured > 12'd64 ? band : result;
  assign error           = measured >= BAND_TARGET ? measured - BAND_TARGET
                                                   : BAND_TARGET - measured;
  assign better          = error < best_error;
  assign final_band      = better ? band     : best_band;
  assign final_count     = better ? measured : best_count;
  assign final_error     = better ? error    : best_error;

  // ── Normalization arithmetic ───────────────────────────────────────────────

  logic signed [12:0] gain;
  logic               gain_ok;
  logic signed [12:0] offset;
  logic               offset_negative;
  logic [11:0]        offset_size;
  logic [21:0]        num_size;
  logic [9:0]         ki_clamped;
  logic [9:0]         preset_rounded;

  assign gain            = $signed({1'b0, measured}) - $signed({1'b0, count_low});
  assign gain_ok         = gain >= 13'sd23 && gain <= 13'sd368;

  // The gain and count_low registers hold this measurement's values from
  // the first division on, which is when the terms below are used.
  assign offset          = 13'sd1024 - $signed({1'b0, count_low});
  assign offset_negative = offset < 0;
  assign offset_size     = offset_negative ? 12'(-offset) : 12'(offset);
  assign num_size        = 22'(offset_size) * 22'd896;

  assign ki_clamped = quotient < 24'(KI_MIN) ? KI_MIN
                    : quotient > 24'(KI_MAX) ? KI_MAX
                    : quotient[9:0];

  always_comb
    if (offset_negative)
      preset_rounded = quotient > 24'd64 ? 10'd0 : 10'(24'd64 - quotient);
    else
      preset_rounded = quotient > 24'd959 ? 10'd1023 : 10'(24'd64 + quotient);

  // ── Sequencer ──────────────────────────────────────────────────────────────

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      measure      <= MEASURE_IDLE;
      timer        <= '0;
      step         <= '0;
      window_last  <= '0;
      window_timer <= '0;
      count_start  <= '0;
      measured     <= '0;
      measure_done <= 1'b0;
      result       <= '0;
      best_band    <= '0;
      best_error   <= '0;
      best_count   <= '0;
      count_low    <= '0;
      ki_next      <= '0;
      divide_start <= 1'b0;
      dividend     <= '0;
      divisor      <= '0;

      en           <= 1'b0;
      divhold      <= 1'b1;
      inj_en       <= 1'b0;
      hold         <= 1'b0;
      pdrst        <= 1'b1;
      track        <= 1'b0;
      load         <= 1'b0;
      use_filter   <= 1'b0;
      band         <= 7'd64;
      code         <= MID_CODE;

      band_value   <= 7'd64;
      preset_value <= MID_CODE;
      ki_value     <= 10'd128;
      count_value  <= '0;
      gain_value   <= '0;
      band_done    <= 1'b0;
      band_fail    <= 1'b0;
      norm_done    <= 1'b0;
      norm_fail    <= 1'b0;
    end else begin
      measure_done <= 1'b0;
      divide_start <= 1'b0;

      // frequency count
      case (measure)
        MEASURE_SETTLE:
          if (window_timer[2:0] == SETTLE_LAST) begin
            count_start  <= count_now;
            window_timer <= '0;
            measure      <= MEASURE_WINDOW;
          end else
            window_timer <= window_timer + 1'b1;
        MEASURE_WINDOW:
          if (window_timer == window_last) begin
            measured     <= count_now - count_start;
            measure_done <= 1'b1;
            measure      <= MEASURE_IDLE;
          end else
            window_timer <= window_timer + 1'b1;
        default: ;
      endcase

      if (!en_level) begin
        state      <= OFF;
        measure    <= MEASURE_IDLE;
        en         <= 1'b0;
        divhold    <= 1'b1;
        inj_en     <= 1'b0;
        hold       <= 1'b0;
        pdrst      <= 1'b1;
        track      <= 1'b0;
        load       <= 1'b0;
        use_filter <= 1'b0;
        band       <= band_value;
        code       <= MID_CODE;
      end else
        case (state)

          OFF: begin
            state <= START;
            timer <= '0;
            en    <= 1'b1;
          end

          START: begin
            band <= band_value;
            if (timer == STARTUP_LAST) begin
              state   <= IDLE;
              divhold <= 1'b0;
              code    <= preset_value;
            end else
              timer <= timer + 1'b1;
          end

          IDLE: begin
            band <= band_value;
            code <= preset_value;
            if (cmd_pulse && cmd_search) begin
              state        <= SEARCH;
              step         <= '0;
              result       <= '0;
              band         <= 7'd64;
              code         <= MID_CODE;
              band_done    <= 1'b0;
              band_fail    <= 1'b0;
              measure      <= MEASURE_SETTLE;
              window_timer <= '0;
              window_last  <= 10'd63;
            end else if (cmd_pulse && cmd_norm) begin
              state        <= NORM;
              step         <= '0;
              code         <= LOW_CODE;
              norm_done    <= 1'b0;
              norm_fail    <= 1'b0;
              measure      <= MEASURE_SETTLE;
              window_timer <= '0;
              window_last  <= 10'd1023;
            end else if (tracking_wanted) begin
              state  <= ENGAGE;
              step   <= '0;
              inj_en <= 1'b1;
              hold   <= 1'b1;
              pdrst  <= 1'b1;
              load   <= 1'b1;
            end
          end

          // Binary steps 0 to 6 try bits 6 to 0 over 64 cycles, steps 7 to 9
          // recount the result and its two neighbours over 256 cycles.
          SEARCH:
            if (measure_done) begin
              measure      <= MEASURE_SETTLE;
              window_timer <= '0;
              step         <= step + 1'b1;
              if (step < 4'd6) begin
                result      <= kept;
                band        <= kept | (7'd32 >> step);
                window_last <= 10'd63;
              end else if (step == 4'd6) begin
                result      <= kept;
                band        <= kept;
                window_last <= 10'd255;
              end else if (step == 4'd7) begin
                best_band  <= band;
                best_error <= error;
                best_count <= measured;
                if (result != 7'd0)
                  band <= result - 1'b1;
                else begin
                  band <= result + 1'b1;
                  step <= 4'd9;
                end
              end else begin
                best_band  <= final_band;
                best_error <= final_error;
                best_count <= final_count;
                if (step == 4'd8 && result != 7'd127)
                  band <= result + 1'b1;
                else begin
                  state       <= IDLE;
                  measure     <= MEASURE_IDLE;
                  band        <= final_band;
                  code        <= preset_value;
                  band_value  <= final_band;
                  count_value <= final_count;
                  band_fail   <= final_error > BAND_LIMIT;
                  band_done   <= 1'b1;
                end
              end
            end

          NORM: begin
            band <= band_value;
            case (step)
              4'd0:
                if (measure_done) begin
                  count_low    <= measured;
                  code         <= HIGH_CODE;
                  measure      <= MEASURE_SETTLE;
                  window_timer <= '0;
                  step         <= 4'd1;
                end
              4'd1:
                if (measure_done) begin
                  count_value <= measured;
                  gain_value  <= gain;
                  if (gain_ok) begin
                    divide_start <= 1'b1;
                    dividend     <= KI_PRODUCT;
                    divisor      <= 10'(gain);
                    step         <= 4'd2;
                  end else begin
                    state     <= IDLE;
                    code      <= preset_value;
                    norm_fail <= 1'b1;
                    norm_done <= 1'b1;
                  end
                end
              4'd2:
                if (divide_done) begin
                  ki_next      <= ki_clamped;
                  divide_start <= 1'b1;
                  dividend     <= {1'b0, num_size, 1'b0} + 24'(gain_value);
                  divisor      <= {gain_value[8:0], 1'b0};
                  step         <= 4'd3;
                end
              default:
                if (divide_done) begin
                  state        <= IDLE;
                  ki_value     <= ki_next;
                  preset_value <= preset_rounded;
                  code         <= preset_rounded;
                  norm_done    <= 1'b1;
                end
            endcase
          end

          // tracking start
          ENGAGE: begin
            band <= band_value;
            code <= preset_value;
            if (!tracking_wanted) begin
              state  <= IDLE;
              inj_en <= 1'b0;
              hold   <= 1'b0;
              pdrst  <= 1'b1;
              load   <= 1'b0;
            end else begin
              step <= step + 1'b1;
              case (step)
                4'd0:    hold  <= 1'b0;
                4'd1:    pdrst <= 1'b0;
                default: begin
                  state      <= TRACK;
                  load       <= 1'b0;
                  track      <= 1'b1;
                  use_filter <= 1'b1;
                end
              endcase
            end
          end

          TRACK: begin
            band <= band_value;
            if (!tracking_wanted) begin
              state        <= IDLE;
              inj_en       <= 1'b0;
              pdrst        <= 1'b1;
              track        <= 1'b0;
              use_filter   <= 1'b0;
              code         <= filter_fine;
              preset_value <= filter_fine;
            end
          end

          default: state <= OFF;
        endcase

      // register writes from the bus
      if (band_write) band_value   <= band_wdata;
      if (fine_write) preset_value <= fine_wdata;
      if (ki_write)   ki_value     <= ki_wdata;
    end

  // ── Outputs ────────────────────────────────────────────────────────────────

  // The filter's fine comes straight from its accumulator, so tracking adds
  // no cycle to the loop latency.
  assign fine        = use_filter ? filter_fine : code;
  assign track_enter = state == ENGAGE && step == 4'd2 && en_level && tracking_wanted;

  assign busy        = state == START || state == SEARCH || state == NORM;
  assign searching   = state == SEARCH;
  assign normalizing = state == NORM;
  assign off         = state == OFF;

endmodule
