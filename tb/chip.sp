sweep-keep chip bench: sk_macro and sk_ctrl (d_cosim, Icarus) from reset

.include $ROOT/spice/sk_regulator.spice
.include $ROOT/spice/sk_macro.spice

* BENCH PARTS
* input buffer: minimum inverter, then 4x
.subckt tb_buf in out vdd vss
XMP1 n1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN1 n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 out n1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XMN2 out n1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends
* Q load: flip-flop data input and 10 fF of wire
.subckt tb_qload q vdd vss
XMP q_n q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN q_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Cw q vss 10f
.ends

* SUPPLIES AND REFERENCE
* The run starts from all nodes at 0 V (uic), so the cells power up in whatever state they fall into.
* A 100 ns ramp with a corner every 5 ns: the corners keep the solver's steps short while the
* latches and cells power up (note 'Chip bench: the NaN stops').
Vdd vdd 0 pwl(0 0 5n {vdd*0.05} 10n {vdd*0.1} 15n {vdd*0.15} 20n {vdd*0.2} 25n {vdd*0.25} 30n {vdd*0.3} 35n {vdd*0.35} 40n {vdd*0.4} 45n {vdd*0.45} 50n {vdd*0.5} 
+ 55n {vdd*0.55} 60n {vdd*0.6} 65n {vdd*0.65} 70n {vdd*0.7} 75n {vdd*0.75} 80n {vdd*0.8} 85n {vdd*0.85} 90n {vdd*0.9} 95n {vdd*0.95} 100n {vdd})
* VREF through 20 kohm, as from a bandgap divider
Vref vref_s 0 0.25
Rref vref_s vref 20k

* LOGIC CLOCK
* 50 MHz, gated off by clk_stop in the final sleep
Vcntl cntl 0 0
aosc cntl clk_osc osc50
.model osc50 d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12
aclkg [clk_osc ~clk_stop] clk and2
.model and2 d_and(rise_delay=1e-12 fall_delay=1e-12)
* done rises 8 us after the clock stops, when the sleep current has settled
adone [clk_stop] [done] dac_done
.model dac_done dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=8u t_fall=1n)
Rdone done 0 1meg

* RESET
Vrst rst_s 0 pwl(0 0 200n 0 200.2n {vdd})
Rrst rst_s rst_a 1k
Crst rst_a 0 5f
arst [rst_a] [rst_n] adc_in
.model adc_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-12 fall_delay=1e-12)

* LOGIC
adut [clk rst_n dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [clk_stop g_clk g_a3 g_a2 g_a1 g_a0 g_csel g_we g_re g_ret g_hdr g_reg g_bleed g_cap
+  g_c3 g_c2 g_c1 g_c0 g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7 g_d6 g_d5 g_d4
+  g_d3 g_d2 g_d1 g_d0] ctrl
* The outputs leave 19.9 ns after their clock edge, just under the 20 ns step limit, so the
* co-simulation never cuts back an analog step it has run past (see 'Chip bench: "time reversal" from the d_cosim shim').
.model ctrl d_cosim delay=19.9e-9 simulation="ivlng" sim_args=["$ROOT/build/rtl/sk_chip_host"]

* BRIDGES OUT
* Each output reaches a guard bridge at once and the macro 0.5 ns later, so the solver comes to
* every macro input edge in short steps (see 'Chip bench: NaN at a logic edge stops the run').
aguard [g_clk g_a3 g_a2 g_a1 g_a0 g_csel g_we g_re g_ret g_hdr g_reg g_bleed g_cap g_c3 g_c2 g_c1 g_c0 g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7 g_d6 g_d5 g_d4 g_d3 g_d2 g_d1 g_d0]
+ [z_clk z_a3 z_a2 z_a1 z_a0 z_csel z_we z_re z_ret z_hdr z_reg z_bleed z_cap z_c3 z_c2 z_c1 z_c0 z_d15 z_d14 z_d13 z_d12 z_d11 z_d10 z_d9 z_d8 z_d7 z_d6 z_d5 z_d4 z_d3 z_d2 z_d1 z_d0] dac_out
Rz_clk z_clk 0 1meg
Rz_a3 z_a3 0 1meg
Rz_a2 z_a2 0 1meg
Rz_a1 z_a1 0 1meg
Rz_a0 z_a0 0 1meg
Rz_csel z_csel 0 1meg
Rz_we z_we 0 1meg
Rz_re z_re 0 1meg
Rz_ret z_ret 0 1meg
Rz_hdr z_hdr 0 1meg
Rz_reg z_reg 0 1meg
Rz_bleed z_bleed 0 1meg
Rz_cap z_cap 0 1meg
Rz_c3 z_c3 0 1meg
Rz_c2 z_c2 0 1meg
Rz_c1 z_c1 0 1meg
Rz_c0 z_c0 0 1meg
Rz_d15 z_d15 0 1meg
Rz_d14 z_d14 0 1meg
Rz_d13 z_d13 0 1meg
Rz_d12 z_d12 0 1meg
Rz_d11 z_d11 0 1meg
Rz_d10 z_d10 0 1meg
Rz_d9 z_d9 0 1meg
Rz_d8 z_d8 0 1meg
Rz_d7 z_d7 0 1meg
Rz_d6 z_d6 0 1meg
Rz_d5 z_d5 0 1meg
Rz_d4 z_d4 0 1meg
Rz_d3 z_d3 0 1meg
Rz_d2 z_d2 0 1meg
Rz_d1 z_d1 0 1meg
Rz_d0 z_d0 0 1meg
ah_clk g_clk h_clk dbuf
ah_a3 g_a3 h_a3 dbuf
ah_a2 g_a2 h_a2 dbuf
ah_a1 g_a1 h_a1 dbuf
ah_a0 g_a0 h_a0 dbuf
ah_csel g_csel h_csel dbuf
ah_we g_we h_we dbuf
ah_re g_re h_re dbuf
ah_ret g_ret h_ret dbuf
ah_hdr g_hdr h_hdr dbuf
ah_reg g_reg h_reg dbuf
ah_bleed g_bleed h_bleed dbuf
ah_cap g_cap h_cap dbuf
ah_c3 g_c3 h_c3 dbuf
ah_c2 g_c2 h_c2 dbuf
ah_c1 g_c1 h_c1 dbuf
ah_c0 g_c0 h_c0 dbuf
ah_d15 g_d15 h_d15 dbuf
ah_d14 g_d14 h_d14 dbuf
ah_d13 g_d13 h_d13 dbuf
ah_d12 g_d12 h_d12 dbuf
ah_d11 g_d11 h_d11 dbuf
ah_d10 g_d10 h_d10 dbuf
ah_d9 g_d9 h_d9 dbuf
ah_d8 g_d8 h_d8 dbuf
ah_d7 g_d7 h_d7 dbuf
ah_d6 g_d6 h_d6 dbuf
ah_d5 g_d5 h_d5 dbuf
ah_d4 g_d4 h_d4 dbuf
ah_d3 g_d3 h_d3 dbuf
ah_d2 g_d2 h_d2 dbuf
ah_d1 g_d1 h_d1 dbuf
ah_d0 g_d0 h_d0 dbuf
.model dbuf d_buffer(rise_delay=0.5n fall_delay=0.5n)
* BRIDGES INTO THE MACRO
adac [h_clk h_a3 h_a2 h_a1 h_a0 h_csel h_we h_re h_ret h_hdr h_reg h_bleed h_cap h_c3 h_c2 h_c1 h_c0 h_d15 h_d14 h_d13 h_d12 h_d11 h_d10 h_d9 h_d8 h_d7 h_d6 h_d5 h_d4 h_d3 h_d2 h_d1 h_d0]
+ [b_clk b_a3 b_a2 b_a1 b_a0 b_csel b_we b_re b_ret b_hdr b_reg b_bleed b_cap b_c3 b_c2 b_c1 b_c0 b_d15 b_d14 b_d13 b_d12 b_d11 b_d10 b_d9 b_d8 b_d7 b_d6 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.subckt tb_drive b pin vdd vss
Rs b bi 500
Xb bi pin vdd vss tb_buf
.ends
Xd_clk b_clk clk_m vdd 0 tb_drive
Xd_a3 b_a3 a3 vdd 0 tb_drive
Xd_a2 b_a2 a2 vdd 0 tb_drive
Xd_a1 b_a1 a1 vdd 0 tb_drive
Xd_a0 b_a0 a0 vdd 0 tb_drive
Xd_csel b_csel csel vdd 0 tb_drive
Xd_we b_we we vdd 0 tb_drive
Xd_re b_re re vdd 0 tb_drive
Xd_ret b_ret ret vdd 0 tb_drive
Xd_hdr b_hdr hdr_en vdd 0 tb_drive
Xd_reg b_reg reg_en vdd 0 tb_drive
Xd_bleed b_bleed bleed_en vdd 0 tb_drive
Xd_cap b_cap cap_en vdd 0 tb_drive
Xd_c3 b_c3 code3 vdd 0 tb_drive
Xd_c2 b_c2 code2 vdd 0 tb_drive
Xd_c1 b_c1 code1 vdd 0 tb_drive
Xd_c0 b_c0 code0 vdd 0 tb_drive
Xd_d15 b_d15 d15 vdd 0 tb_drive
Xd_d14 b_d14 d14 vdd 0 tb_drive
Xd_d13 b_d13 d13 vdd 0 tb_drive
Xd_d12 b_d12 d12 vdd 0 tb_drive
Xd_d11 b_d11 d11 vdd 0 tb_drive
Xd_d10 b_d10 d10 vdd 0 tb_drive
Xd_d9 b_d9 d9 vdd 0 tb_drive
Xd_d8 b_d8 d8 vdd 0 tb_drive
Xd_d7 b_d7 d7 vdd 0 tb_drive
Xd_d6 b_d6 d6 vdd 0 tb_drive
Xd_d5 b_d5 d5 vdd 0 tb_drive
Xd_d4 b_d4 d4 vdd 0 tb_drive
Xd_d3 b_d3 d3 vdd 0 tb_drive
Xd_d2 b_d2 d2 vdd 0 tb_drive
Xd_d1 b_d1 d1 vdd 0 tb_drive
Xd_d0 b_d0 d0 vdd 0 tb_drive

* MACRO
Xmac vdd 0 vref clk_m a3 a2 a1 a0 csel we re
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ret hdr_en reg_en bleed_en cap_en code3 code2 code1 code0 vrail varr sk_macro
* Rail ammeter. In retention every array current comes through it, as the word lines and bitlines sit at 0 V.
Vamm vrail varr 0

* Q LOADS AND BRIDGES
Xl15 q15 vdd 0 tb_qload
Xl14 q14 vdd 0 tb_qload
Xl13 q13 vdd 0 tb_qload
Xl12 q12 vdd 0 tb_qload
Xl11 q11 vdd 0 tb_qload
Xl10 q10 vdd 0 tb_qload
Xl9 q9 vdd 0 tb_qload
Xl8 q8 vdd 0 tb_qload
Xl7 q7 vdd 0 tb_qload
Xl6 q6 vdd 0 tb_qload
Xl5 q5 vdd 0 tb_qload
Xl4 q4 vdd 0 tb_qload
Xl3 q3 vdd 0 tb_qload
Xl2 q2 vdd 0 tb_qload
Xl1 q1 vdd 0 tb_qload
Xl0 q0 vdd 0 tb_qload
aq [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] adc_in

* XSPICE devices force trtol=1 on the whole deck; xtrtol=14 sets it to twice the default. Gear,
* because trapezoidal steps stop at ss_cold when the first header pulse powers the array
* (note 'Chip bench: the NaN stops').
.options klu xtrtol=14 method=gear

.control
save v(vrail) i(vamm) v(clk_m) v(done) v(xmac.wbl0) v(xmac.wblb0) v(xmac.rbl0)
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4)
+ v(q3) v(q2) v(q1) v(q0)
* 20 ns step limit, matched by the logic's output delay
stop when v(done) > 0.999
tran 20n 120u 0 20n uic
let npts = length(time)
let tend_us = time[npts - 1] * 1e6
echo "chip_timepoints = $&npts"
echo "chip_sim_us = $&tend_us"
rusage time
set wr_singlescale
set wr_vecnames
let wbl0 = v(xmac.wbl0)
let wblb0 = v(xmac.wblb0)
let rbl0 = v(xmac.rbl0)
wrdata chip_wave.txt v(vrail) i(vamm) v(clk_m) wbl0 wblb0 rbl0
+ v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4)
+ v(q3) v(q2) v(q1) v(q0)
.endc
.end
