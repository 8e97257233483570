* ============================================================================
* bitcell.sp : write, read current and leakage of one bitcell
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vpar     pv     0  {vdd}
vdd      vdd    0  {vdd}
vdda     vdda   0  {vdd}
vbuf     vbuf   0  {vdd}
vss      vss    0  0

* ----------------------------------------------------------------------------
* Write: write 1 at 3 ns, write 0 at 13 ns
* ----------------------------------------------------------------------------
* Bitlines idle high. Each write pulls one bitline low 1 ns before WWL rises
* and releases it 1 ns after WWL falls, as the write driver does.
vwwlin   wwlin  0  pwl(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd} 13n {vdd} 13.1n 0 16n 0 16.1n {vdd})
vwblin   wblin  0  pwl(0 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
vwbbin   wbbin  0  pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
xbwwl    wwlin  vss vss vbuf vbuf wwlb  sky130_fd_sc_hd__buf_2
xbwbl    wblin  vss vss vbuf vbuf wbld  sky130_fd_sc_hd__buf_2
xbwbb    wbbin  vss vss vbuf vbuf wbbd  sky130_fd_sc_hd__buf_2

* Wordline and bitline drivers on VDD
* The kit buffers' hvt pull-ups are too weak at ss to drive a line, so each
* line gets a final inverter of core devices, as in the decoder and the
* write driver.
xpwwl    wwl   wwlb vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwwl    wwl   wwlb vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwbl    wbl   wbld vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwbl    wbl   wbld vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwbb    wblb  wbbd vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwbb    wblb  wbbd vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcell    wwl vss wbl wblb rbl vdda vss  bitcell
* Rest of the column, holding 0
xcol1    vss vss wbl wblb rbl vdda vss  bitcell
xcol2    vss vss wbl wblb rbl vdda vss  bitcell
xcol3    vss vss wbl wblb rbl vdda vss  bitcell
xcol4    vss vss wbl wblb rbl vdda vss  bitcell
xcol5    vss vss wbl wblb rbl vdda vss  bitcell
xcol6    vss vss wbl wblb rbl vdda vss  bitcell
xcol7    vss vss wbl wblb rbl vdda vss  bitcell
xcol8    vss vss wbl wblb rbl vdda vss  bitcell
xcol9    vss vss wbl wblb rbl vdda vss  bitcell
xcol10   vss vss wbl wblb rbl vdda vss  bitcell
xcol11   vss vss wbl wblb rbl vdda vss  bitcell
xcol12   vss vss wbl wblb rbl vdda vss  bitcell
xcol13   vss vss wbl wblb rbl vdda vss  bitcell
xcol14   vss vss wbl wblb rbl vdda vss  bitcell
xcol15   vss vss wbl wblb rbl vdda vss  bitcell

* Wire at the array's pitch, plus the other 30 write-access gates of the row
cwwl     wwl    0  50f
cwbl     wbl    0  10f
cwblb    wblb   0  10f
vrbl     rbl    0  {vdd}

* ----------------------------------------------------------------------------
* Read current, cell holding 1
* ----------------------------------------------------------------------------
vrblr    rblr   0  {vdd}
xread    vss vdd vss vss rblr vdda vss  bitcell

* ----------------------------------------------------------------------------
* Leakage at VRET, sleep state, both stored values
* ----------------------------------------------------------------------------
vret1    vret1  0  {vret}
vret0    vret0  0  {vret}
xleak1   vss vss vss vss vdd vret1 vss  bitcell
xleak0   vss vss vss vss vdd vret0 vss  bitcell

.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(xread.q)={vdd} v(xread.qb)=0
+   v(xleak1.q)={vret} v(xleak1.qb)=0 v(xleak0.q)=0 v(xleak0.qb)={vret}
.ic v(xcol1.q)=0 v(xcol2.q)=0 v(xcol3.q)=0 v(xcol4.q)=0 v(xcol5.q)=0 v(xcol6.q)=0 v(xcol7.q)=0
.ic v(xcol8.q)=0 v(xcol9.q)=0 v(xcol10.q)=0 v(xcol11.q)=0 v(xcol12.q)=0 v(xcol13.q)=0 v(xcol14.q)=0 v(xcol15.q)=0

.tran 50p 20n

.control
set num_threads=1
save wwl wbl wblb xcell.q xcell.qb xread.q xleak1.q xleak0.q pv i(vrblr) i(vret1) i(vret0)
run
let vmax  = v(pv)[0]
let vh    = 0.5*vmax
let vfull = 0.9*vmax

* Write 1
meas tran t_wwl1   when v(wwl)=$&vh rise=1
meas tran t_flip1  when v(xcell.q)=v(xcell.qb) rise=1
meas tran q_after1 find v(xcell.q) at=12.9n
meas tran t_full1  when v(xcell.q)=$&vfull rise=1

* Write 0
meas tran t_wwl0   when v(wwl)=$&vh rise=2
meas tran t_flip0  when v(xcell.q)=v(xcell.qb) fall=1
meas tran q_after0 find v(xcell.q) at=19.9n

* Read current and leakage
meas tran i_read  avg i(vrblr) from=1n to=20n
meas tran i_one   avg i(vret1) from=10n to=20n
meas tran i_zero  avg i(vret0) from=10n to=20n

* Each write must flip the cell after its WWL edge and settle to the rail.
let ok = 1
if (t_flip1 < t_wwl1) | (t_flip0 < t_wwl0) | (t_flip0 < t_flip1)
  let ok = 0
end
if (t_full1 < t_flip1) | (t_full1 > 12.9e-9)
  let ok = 0
end
if (q_after1 < 0.9*vmax) | (q_after0 > 0.1*vmax)
  let ok = 0
end
if ok = 1
  let t_write1_ps  = 1e12*(t_flip1 - t_wwl1)
  let t_write0_ps  = 1e12*(t_flip0 - t_wwl0)
  let t_restore_ns = 1e9*(t_full1 - t_flip1)
  echo "t_write1_ps = $&t_write1_ps"
  echo "t_write0_ps = $&t_write0_ps"
  echo "t_restore_ns = $&t_restore_ns"
else
  echo "bitcell: write failed"
end

* Leakage of the worse stored value
let i_read_ua = -1e6*i_read
let i_leak_na = -1e9*i_one
if i_zero < i_one
  let i_leak_na = -1e9*i_zero
end
echo "i_read_ua = $&i_read_ua"
echo "i_leak_na = $&i_leak_na"
.endc
.end
