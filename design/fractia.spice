* Fractia column read-out macro

.include design/column.spice
.include design/sample_hold.spice
.include design/comparator.spice
.include design/bias.spice
.include design/bias_check.spice
.include design/dark_ramp.spice
.include design/level_up.spice
.include design/level_down.spice
.include design/power_switch.spice

.subckt fractia VDDA VSSA VDDD VSSD CLK PD IBIAS RAMP DARK0 DARK1 DARK2 DARK3 DARK4 pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO

* Always-on power-down input, clock gate, header and reset hold
xpower PD CLK pd_hv pd_logic clk_ctrl rst_n CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID RAMP_GO VDDD vdd_ctrl VSSD power_switch
xpd_shift pd_logic pd_hv pdb_hv VSSA VDDD VSSD VDDA VSSA level_up

* Bias from IBIAS
xbias IBIAS pd_hv pdb_hv vbn vcn vbp vcp VDDA VSSA bias

* Signal chain held as in power-down while the reference is missing
xbias_check vbn pd_hv col pd_chain VDDA VSSA bias_check

* Signal chain
xcolumn pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15 col sel0_hv sel1_hv sel2_hv sel3_hv sel4_hv sel5_hv sel6_hv sel7_hv sel8_hv sel9_hv sel10_hv sel11_hv sel12_hv sel13_hv sel14_hv sel15_hv rst_hv dkr vcn vbp vcp VDDA VSSA column
xsample_hold col RAMP VOUT samp_hv track_hv trackb_hv hold_hv holdb_hv pd_chain vbn vcn vbp vcp VDDA VSSA sample_hold
xcomparator RAMP VOUT comp_hv pd_chain vbn vbp VDDA VSSA comparator
xcomp_shift comp_hv comp vdd_ctrl VSSD level_down

* Dark-current compensation, held off with the chain
xdark_ramp dark_on_hv dark_onb_hv dark_reset_hv pd_chain vbp vcp dkr VDDA VSSA dark_ramp

* Conversion control on the switched rail
xctrl clk_ctrl rst_n comp DARK0 DARK1 DARK2 DARK3 DARK4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rst samp hold track RAMP_GO dark_on dark_reset CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 ROW0 ROW1 ROW2 ROW3 VALID vdd_ctrl VSSD fractia_ctrl

* Level shifters to VDDA, held off in power-down
xsel0_shift sel0 sel0_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel1_shift sel1 sel1_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel2_shift sel2 sel2_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel3_shift sel3 sel3_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel4_shift sel4 sel4_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel5_shift sel5 sel5_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel6_shift sel6 sel6_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel7_shift sel7 sel7_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel8_shift sel8 sel8_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel9_shift sel9 sel9_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel10_shift sel10 sel10_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel11_shift sel11 sel11_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel12_shift sel12 sel12_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel13_shift sel13 sel13_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel14_shift sel14 sel14_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xsel15_shift sel15 sel15_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xrst_shift rst rst_hv rstb_hv pd_hv vdd_ctrl VSSD VDDA VSSA level_up
xsamp_shift samp samp_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single
xtrack_shift track track_hv trackb_hv pd_hv vdd_ctrl VSSD VDDA VSSA level_up
xhold_shift hold hold_hv holdb_hv pd_hv vdd_ctrl VSSD VDDA VSSA level_up
xdark_shift dark_on dark_on_hv dark_onb_hv pd_hv vdd_ctrl VSSD VDDA VSSA level_up
xdkrst_shift dark_reset dark_reset_hv pd_hv pdb_hv vdd_ctrl VSSD VDDA VSSA level_up_single

.ends fractia
