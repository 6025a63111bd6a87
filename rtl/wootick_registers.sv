module wootick_registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        strap_skip,
    input  logic [2:0]  strap_band,
    input  logic [9:0]  strap_code,
    input  logic [3:0]  strap_weight,
    input  logic [7:0]  strap_adapt_off,
    input  logic [3:0]  strap_ki,
    input  logic [3:0]  strap_kr,
    input  logic [1:0]  strap_div_sel,
    input  logic        strap_strobe_enable,
    input  logic        strap_strobe_skip,
    input  logic [9:0]  strap_strobe_code,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic [31:0] status,
    input  logic [31:0] strobe_status,
    output logic        enable,
    output logic [1:0]  div_sel,
    output logic        hold,
    output logic [3:0]  ki,
    output logic [3:0]  kr,
    output logic        skip,
    output logic [2:0]  band,
    output logic [9:0]  code,
    output logic [3:0]  weight,
    output logic [7:0]  adapt_off,
    output logic        restart,
    output logic        strobe_enable,
    output logic        strobe_skip,
    output logic [9:0]  strobe_code
);

  localparam logic [2:0] Control = 3'd0;
  localparam logic [2:0] Gains = 3'd1;
  localparam logic [2:0] Presets = 3'd2;
  localparam logic [2:0] Status = 3'd3;
  localparam logic [2:0] Strobe = 3'd4;
  localparam logic [2:0] StrobeStatus = 3'd5;

  logic        access;
  logic [2:0]  index;
  logic        mapped;
  logic        write_control;
  logic        write_gains;
  logic        write_presets;
  logic        write_strobe;

  logic        enable_q;
  logic        hold_q;
  logic        div_written_q;
  logic [1:0]  div_sel_q;
  logic        gains_written_q;
  logic [7:0]  gains_q;
  logic        presets_written_q;
  logic [25:0] presets_q;
  logic [25:0] presets;
  logic [7:0]  gains;
  logic        strobe_written_q;
  logic [11:0] strobe_q;
  logic [11:0] strobe;

  assign access = psel && penable;
  assign index = paddr[4:2];
  assign mapped = paddr[7:5] == 3'd0 && paddr[1:0] == 2'd0 && index <= StrobeStatus;
  assign write_control = access && pwrite && mapped && index == Control;
  assign write_gains   = access && pwrite && mapped && index == Gains;
  assign write_presets = access && pwrite && mapped && index == Presets;
  assign write_strobe  = access && pwrite && mapped && index == Strobe;

  // straps stand in for a field until its register is written
  assign div_sel = div_written_q ? div_sel_q : strap_div_sel;
  assign gains   = gains_written_q ? gains_q : {strap_kr, strap_ki};
  assign presets = presets_written_q ? presets_q
                 : {strap_skip, strap_adapt_off, strap_weight, strap_band, strap_code};
  assign strobe  = strobe_written_q ? strobe_q : {strap_strobe_code, strap_strobe_skip, strap_strobe_enable};

  assign enable    = enable_q;
  assign hold      = hold_q;
  assign ki        = gains[3:0];
  assign kr        = gains[7:4];
  assign code      = presets[9:0];
  assign band      = presets[12:10];
  assign weight    = presets[16:13];
  assign adapt_off = presets[24:17];
  assign skip      = presets[25];

  assign strobe_enable = strobe[0];
  assign strobe_skip   = strobe[1];
  assign strobe_code   = strobe[11:2];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_q          <= 1'b1;
      hold_q            <= 1'b0;
      div_written_q     <= 1'b0;
      div_sel_q         <= 2'd0;
      gains_written_q   <= 1'b0;
      gains_q           <= 8'd0;
      presets_written_q <= 1'b0;
      presets_q         <= 26'd0;
      strobe_written_q  <= 1'b0;
      strobe_q          <= 12'd0;
      restart           <= 1'b0;
    end else begin
      restart <= write_presets || (write_control && (pwdata[4] || pwdata[2:1] != div_sel));
      if (write_control) begin
        enable_q      <= pwdata[0];
        div_sel_q     <= pwdata[2:1];
        div_written_q <= 1'b1;
        hold_q        <= pwdata[3];
      end
      if (write_gains) begin
        gains_q         <= pwdata[7:0];
        gains_written_q <= 1'b1;
      end
      if (write_presets) begin
        presets_q         <= pwdata[25:0];
        presets_written_q <= 1'b1;
      end
      if (write_strobe) begin
        strobe_q         <= pwdata[11:0];
        strobe_written_q <= 1'b1;
      end
    end
  end

  // read
  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite && mapped) begin
      case (index)
        Control: prdata = {28'd0, hold_q, div_sel, enable_q};
        Gains:   prdata = {24'd0, gains};
        Presets: prdata = {6'd0, presets};
        Status:  prdata = status;
        Strobe:  prdata = {20'd0, strobe};
        StrobeStatus: prdata = strobe_status;
        default: ;
      endcase
    end
  end

  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && (index == Status || index == StrobeStatus)));

endmodule
