* ============================================================================
* drive.inc : bench supply, input buffers and output loads
* ============================================================================

* bench supply of its own
vbench vbench 0 {vdd}

* input buffers, 100 ps sources through kit cells; CLK through the clock
* buffer an SoC clock tree would end in
xbuf_clk    stim_clk    0 0 vbench vbench clk    sky130_fd_sc_hd__clkbuf_4
xbuf_ce     stim_ce     0 0 vbench vbench ce     sky130_fd_sc_hd__buf_2
xbuf_we     stim_we     0 0 vbench vbench we     sky130_fd_sc_hd__buf_2
xbuf_a0     stim_a0     0 0 vbench vbench a0     sky130_fd_sc_hd__buf_2
xbuf_a1     stim_a1     0 0 vbench vbench a1     sky130_fd_sc_hd__buf_2
xbuf_a2     stim_a2     0 0 vbench vbench a2     sky130_fd_sc_hd__buf_2
xbuf_a3     stim_a3     0 0 vbench vbench a3     sky130_fd_sc_hd__buf_2
xbuf_d0     stim_d0     0 0 vbench vbench d0     sky130_fd_sc_hd__buf_2
xbuf_d1     stim_d1     0 0 vbench vbench d1     sky130_fd_sc_hd__buf_2
xbuf_d2     stim_d2     0 0 vbench vbench d2     sky130_fd_sc_hd__buf_2
xbuf_d3     stim_d3     0 0 vbench vbench d3     sky130_fd_sc_hd__buf_2
xbuf_d4     stim_d4     0 0 vbench vbench d4     sky130_fd_sc_hd__buf_2
xbuf_d5     stim_d5     0 0 vbench vbench d5     sky130_fd_sc_hd__buf_2
xbuf_d6     stim_d6     0 0 vbench vbench d6     sky130_fd_sc_hd__buf_2
xbuf_d7     stim_d7     0 0 vbench vbench d7     sky130_fd_sc_hd__buf_2
xbuf_d8     stim_d8     0 0 vbench vbench d8     sky130_fd_sc_hd__buf_2
xbuf_d9     stim_d9     0 0 vbench vbench d9     sky130_fd_sc_hd__buf_2
xbuf_d10    stim_d10    0 0 vbench vbench d10    sky130_fd_sc_hd__buf_2
xbuf_d11    stim_d11    0 0 vbench vbench d11    sky130_fd_sc_hd__buf_2
xbuf_d12    stim_d12    0 0 vbench vbench d12    sky130_fd_sc_hd__buf_2
xbuf_d13    stim_d13    0 0 vbench vbench d13    sky130_fd_sc_hd__buf_2
xbuf_d14    stim_d14    0 0 vbench vbench d14    sky130_fd_sc_hd__buf_2
xbuf_d15    stim_d15    0 0 vbench vbench d15    sky130_fd_sc_hd__buf_2
xbuf_sleep  stim_sleep  0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_2

* trim code, static
vstim_trim0 stim_trim0 0 {vdd*trim_bit0}
xbuf_trim0 stim_trim0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
vstim_trim1 stim_trim1 0 {vdd*trim_bit1}
xbuf_trim1 stim_trim1 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
vstim_trim2 stim_trim2 0 {vdd*trim_bit2}
xbuf_trim2 stim_trim2 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2

* Q loads: a kit inverter and about 20 fF of wire
xload_q0   q0   0 0 vbench vbench qload0   sky130_fd_sc_hd__inv_1
cwire_q0   q0   0 20f
xload_q1   q1   0 0 vbench vbench qload1   sky130_fd_sc_hd__inv_1
cwire_q1   q1   0 20f
xload_q2   q2   0 0 vbench vbench qload2   sky130_fd_sc_hd__inv_1
cwire_q2   q2   0 20f
xload_q3   q3   0 0 vbench vbench qload3   sky130_fd_sc_hd__inv_1
cwire_q3   q3   0 20f
xload_q4   q4   0 0 vbench vbench qload4   sky130_fd_sc_hd__inv_1
cwire_q4   q4   0 20f
xload_q5   q5   0 0 vbench vbench qload5   sky130_fd_sc_hd__inv_1
cwire_q5   q5   0 20f
xload_q6   q6   0 0 vbench vbench qload6   sky130_fd_sc_hd__inv_1
cwire_q6   q6   0 20f
xload_q7   q7   0 0 vbench vbench qload7   sky130_fd_sc_hd__inv_1
cwire_q7   q7   0 20f
xload_q8   q8   0 0 vbench vbench qload8   sky130_fd_sc_hd__inv_1
cwire_q8   q8   0 20f
xload_q9   q9   0 0 vbench vbench qload9   sky130_fd_sc_hd__inv_1
cwire_q9   q9   0 20f
xload_q10  q10  0 0 vbench vbench qload10  sky130_fd_sc_hd__inv_1
cwire_q10  q10  0 20f
xload_q11  q11  0 0 vbench vbench qload11  sky130_fd_sc_hd__inv_1
cwire_q11  q11  0 20f
xload_q12  q12  0 0 vbench vbench qload12  sky130_fd_sc_hd__inv_1
cwire_q12  q12  0 20f
xload_q13  q13  0 0 vbench vbench qload13  sky130_fd_sc_hd__inv_1
cwire_q13  q13  0 20f
xload_q14  q14  0 0 vbench vbench qload14  sky130_fd_sc_hd__inv_1
cwire_q14  q14  0 20f
xload_q15  q15  0 0 vbench vbench qload15  sky130_fd_sc_hd__inv_1
cwire_q15  q15  0 20f

* macro supplies, measured apart from the bench's own
vvdd   vdd   0 {vdd}
vvddm  vddm  0 {vdd}
vvret  vret  0 {vret}

xmacro clk ce we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ trim2 trim1 trim0 sleep ready vdd vddm vret 0 resumeram
