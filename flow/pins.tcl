# the detectors and divider on the left, the dac, band and line switches on the right, the register bus below
set_io_pin_constraint -region left:* -pin_names {ref_clk early late far over div half rst_n hold}
set_io_pin_constraint -region right:* -pin_names {t[*] l[*] h0 h1 g[*] s0 s1 fast en r[*] c[*]}
set_io_pin_constraint -region bottom:* -pin_names {psel penable pwrite paddr[*] pwdata[*] prdata[*] pready pslverr}
set_io_pin_constraint -region top:* -pin_names {preset_* div_sel[*] strobe_* lock qlock dac_code[*] acc_code[*] weight_exp[*]}
