# Pin placement of wespa_logic

# Face the slice on the left: clock, bits in, codes out
set_io_pin_constraint -region left:* -pin_names {clk_2g d2g[*] ctle_code[*] thr_code0[*] thr_code1[*] thr_code2[*]}

# Face the SoC on the right: reset, register port, word and status
set_io_pin_constraint -region right:* -pin_names {rst_n reg_addr[*] reg_wdata[*] reg_write reg_read reg_rdata[*] word[*] word_valid ready fail}
