* ============================================================================
* timer.sp : self-timer read and write sequences on a replica load
* ============================================================================

.param code = 4
.param tc   = 20n

* ----------------------------------------------------------------------------
* supplies and inputs
* ----------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vbench  vbench 0 {vdd}
vref    vref   0 {vdd/2}
vclk    sclk   0 pulse(0 {vdd} 5n 100p 100p {tc/2} {tc})
vdec    sdec   0 pulse(0 {vdd} 7.5n 100p 100p {tc/2-2.5n} {tc})
vwe     swe    0 pwl(0 0 23n 0 23.1n {vdd})
xbclk   sclk   0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbdec   sdec   0 0 vbench vbench dec sky130_fd_sc_hd__buf_2
xbwe    swe    0 0 vbench vbench we  sky130_fd_sc_hd__buf_2
vce     ce     0 {vdd}
vsleep  sleep  0 0
vready  ready  0 {vdd}
vt2     t2     0 {vdd*floor(code/4)}
vt1     t1     0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0     t0     0 {vdd*(code-2*floor(code/2))}

xdut clk ce we t2 t1 t0 sleep ready dec rwl_en wwl_en wen preb sae rblr vdd 0 timer

* ----------------------------------------------------------------------------
* replica column: four conducting cells, twelve idle ones, three more loads
* ----------------------------------------------------------------------------
xdrv1   rwl_en 0 0 vdd vdd rwlb sky130_fd_sc_hd__inv_2
xdrv2   rwlb   0 0 vdd vdd rwlr sky130_fd_sc_hd__inv_4
crwlr   rwlr   0 25f
xon1    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon2    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon3    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon4    vdd rwlr vdd 0 rblr vdd 0 bitcell
xoff1   vdd 0 vdd 0 rblr vdd 0 bitcell
xoff2   vdd 0 vdd 0 rblr vdd 0 bitcell
xoff3   vdd 0 vdd 0 rblr vdd 0 bitcell
xoff4   vdd 0 vdd 0 rblr vdd 0 bitcell
crblr   rblr 0 100f

* ----------------------------------------------------------------------------
* loads of the enables
* ----------------------------------------------------------------------------
cpreb   preb   0 60f
csae    sae    0 60f
cwen    wen    0 60f
crwlen  rwl_en 0 20f
cwwlen  wwl_en 0 20f




.ic v(xdut.go)=0 v(xdut.xgo.s1)={vdd} v(xdut.ce_q)=0 v(xdut.xce.s1)={vdd} v(xdut.sleep_q)=0 v(xdut.xsleep.s1)={vdd}
.ic v(xdut.we_q)=0 v(xdut.xwe.s1)={vdd}

.tran 100p 50n

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
meas tran t_clk   when v(clk)=vh rise=1
meas tran t_rwl   when v(rwl_en)=vh rise=1
meas tran t_sae   when v(sae)=vh rise=1
meas tran t_saef  when v(sae)=vh fall=1
meas tran t_pre   when v(preb)=vh fall=1
meas tran t_clk2  when v(clk)=vh rise=2
meas tran t_wen   when v(wen)=vh rise=1
meas tran t_wwl   when v(wwl_en)=vh rise=1
meas tran t_wwlf  when v(wwl_en)=vh fall=1
meas tran t_wenf  when v(wen)=vh fall=1
let clk_to_rwl_en_ns   = (t_rwl - t_clk)*1e9
let clk_to_sae_ns      = (t_sae - t_clk)*1e9
let sae_width_ns       = (t_saef - t_sae)*1e9
let sae_to_precharge_ns = (t_pre - t_saef)*1e9
let clk_to_wen_ns      = (t_wen - t_clk2)*1e9
let wen_to_wwl_ns      = (t_wwl - t_wen)*1e9
let wwl_width_ns       = (t_wwlf - t_wwl)*1e9
let wwl_to_wen_fall_ns = (t_wenf - t_wwlf)*1e9
echo "clk_to_rwl_en_ns = $&clk_to_rwl_en_ns"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "sae_width_ns = $&sae_width_ns"
echo "sae_to_precharge_ns = $&sae_to_precharge_ns"
echo "clk_to_wen_ns = $&clk_to_wen_ns"
echo "wen_to_wwl_ns = $&wen_to_wwl_ns"
echo "wwl_width_ns = $&wwl_width_ns"
echo "wwl_to_wen_fall_ns = $&wwl_to_wen_fall_ns"
.endc

.end
