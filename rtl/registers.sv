module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,
  output logic        enable,
  output logic        preset_start,
  output logic        calibration_enable,
  output logic        selection_dither,
  output logic        substep_dither,
  output logic [23:0] fcw,
  output logic [15:0] kp,
  output logic [15:0] ki,
  output logic [15:0] gain,
  output logic [5:0]  preset_band,
  output logic [7:0]  preset_fine,
  output logic [11:0] preset_supply,
  output logic [15:0] preset_band_step,
  output logic [15:0] preset_weight,
  output logic [7:0]  start_offset,
  output logic [15:0] gear_cycles,
  output logic [3:0]  lms_shift,
  output logic [3:0]  dither_shift,
  input  logic        lock,
  input  logic        lms_fail,
  input  logic        saturated,
  input  logic [2:0]  state,
  input  logic [5:0]  coarse,
  input  logic [7:0]  fine,
  input  logic [11:0] supply,
  input  logic [15:0] active_gain,
  input  logic [15:0] band_step,
  input  logic [15:0] dither_weight,
  input  logic [7:0]  hops
);

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] FCW_HIGH      = 4'h1;
  localparam logic [3:0] FCW_LOW       = 4'h2;
  localparam logic [3:0] KP            = 4'h3;
  localparam logic [3:0] KI            = 4'h4;
  localparam logic [3:0] GAIN          = 4'h5;
  localparam logic [3:0] PRESET_BAND   = 4'h6;
  localparam logic [3:0] PRESET_FINE   = 4'h7;
  localparam logic [3:0] PRESET_SUPPLY = 4'h8;
  localparam logic [3:0] START_OFFSET  = 4'h9;
  localparam logic [3:0] GEAR_CYCLES   = 4'hA;
  localparam logic [3:0] LMS_SHIFT     = 4'hB;
  localparam logic [3:0] STATUS        = 4'hC;
  localparam logic [3:0] CODES         = 4'hD;
  localparam logic [3:0] SUPPLY        = 4'hE;
  localparam logic [3:0] ACTIVE_GAIN   = 4'hF;

  // page 1 reuses the read-only addresses, and a weight written there is read back as the weight in use
  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;
  localparam logic [3:0] BAND_STEP        = 4'hD;
  localparam logic [3:0] DITHER_WEIGHT    = 4'hE;
  localparam logic [3:0] HOPS             = 4'hF;

  localparam logic [23:0] FCW_RESET = 24'h64_0000;
  localparam logic [23:0] FCW_MIN   = 24'd5872026;
  localparam logic [23:0] FCW_MAX   = 24'd7549747;

  logic [15:0] fcw_low_staged;
  logic        fcw_refused;
  logic [23:0] fcw_written;
  logic        page;

  assign fcw_written = {write_data[7:0], fcw_low_staged};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable             <= 1'b0;
      preset_start       <= 1'b0;
      calibration_enable <= 1'b0;
      selection_dither   <= 1'b0;
      substep_dither     <= 1'b0;
      page               <= 1'b0;
      fcw                <= FCW_RESET;
      fcw_low_staged     <= FCW_RESET[15:0];
      fcw_refused        <= 1'b0;
      kp                 <= 16'd5898;
      ki                 <= 16'd1416;
      gain               <= 16'd16000;
      preset_band        <= 6'd32;
      preset_fine        <= 8'd128;
      // middle of the codes that give a sixteenth of 625 MHz over PVT, so calibration starts near its target
      preset_supply      <= 12'd768;
      preset_band_step   <= 16'h9500;
      preset_weight      <= 16'h4000;
      start_offset       <= 8'd0;
      gear_cycles        <= 16'd0;
      lms_shift          <= 4'd3;
      dither_shift       <= 4'd12;
    end else if (write) begin
      case (address)
        CONTROL: begin
          enable             <= write_data[0];
          preset_start       <= write_data[1];
          calibration_enable <= write_data[2];
          selection_dither   <= write_data[3];
          substep_dither     <= write_data[4];
          page               <= write_data[7];
        end
        FCW_HIGH: begin
          if (fcw_written >= FCW_MIN && fcw_written <= FCW_MAX) begin
            fcw         <= fcw_written;
            fcw_refused <= 1'b0;
          end else begin
            fcw_refused <= 1'b1;
          end
        end
        FCW_LOW:       fcw_low_staged <= write_data;
        KP:            kp             <= write_data;
        KI:            ki             <= write_data;
        GAIN:          gain           <= write_data;
        PRESET_BAND:   preset_band    <= write_data[5:0];
        PRESET_FINE:   preset_fine    <= write_data[7:0];
        PRESET_SUPPLY: preset_supply  <= write_data[11:0];
        START_OFFSET:  start_offset   <= write_data[7:0];
        GEAR_CYCLES:   gear_cycles    <= write_data;
        LMS_SHIFT: begin
          lms_shift    <= write_data[3:0];
          dither_shift <= write_data[7:4];
        end
        PRESET_BAND_STEP: if (page) preset_band_step <= write_data;
        DITHER_WEIGHT:    if (page) preset_weight    <= write_data;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= 16'd0;
    end else if (page && address >= PRESET_BAND_STEP) begin
      case (address)
        PRESET_BAND_STEP: read_data <= preset_band_step;
        BAND_STEP:        read_data <= band_step;
        DITHER_WEIGHT:    read_data <= dither_weight;
        HOPS:             read_data <= {8'd0, hops};
        default:          read_data <= 16'd0;
      endcase
    end else begin
      case (address)
        CONTROL:       read_data <= {8'd0, page, 2'd0, substep_dither, selection_dither, calibration_enable,
                                     preset_start, enable};
        FCW_HIGH:      read_data <= {8'd0, fcw[23:16]};
        FCW_LOW:       read_data <= fcw[15:0];
        KP:            read_data <= kp;
        KI:            read_data <= ki;
        GAIN:          read_data <= gain;
        PRESET_BAND:   read_data <= {10'd0, preset_band};
        PRESET_FINE:   read_data <= {8'd0, preset_fine};
        PRESET_SUPPLY: read_data <= {4'd0, preset_supply};
        START_OFFSET:  read_data <= {8'd0, start_offset};
        GEAR_CYCLES:   read_data <= gear_cycles;
        LMS_SHIFT:     read_data <= {8'd0, dither_shift, lms_shift};
        STATUS:        read_data <= {9'd0, state, saturated, lms_fail, fcw_refused, lock};
        CODES:         read_data <= {fine, 2'd0, coarse};
        SUPPLY:        read_data <= {4'd0, supply};
        ACTIVE_GAIN:   read_data <= active_gain;
        default:       read_data <= 16'd0;
      endcase
    end
  end

endmodule
