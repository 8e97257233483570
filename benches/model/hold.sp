* ============================================================================
* hold.sp : hold SNM spread of separate bitcells at one VRET
* ============================================================================

* The butterfly of the hold_snm bench on 24 cells at once, each its own
* instance with its own mismatch sample. The storage nodes of every cell are
* forced along the rotated axis u = (Q - QB)/sqrt(2) from one swept source,
* through resistors switched between 1 mohm (forced) and 1e15 ohm (released),
* first Q, then QB. The runner takes the smaller lobe of each cell.
.option seed={{seed}}
.include {{header}}
.param MC_MM_SWITCH=1
.include {{netlist}}

vdda     vdda   0  {{vret}}
vrbl     rbl    0  {vdd}
vu       u      0  0

xcell0   0 0 0 0 rbl vdda 0 bitcell
eq0     fq0  0 vol='1.41421356*v(u) + v(xcell0.qb)'
rq0     fq0  xcell0.q  1e15
eqb0    fqb0 0 vol='v(xcell0.q) - 1.41421356*v(u)'
rqb0    fqb0 xcell0.qb 1e15

xcell1   0 0 0 0 rbl vdda 0 bitcell
eq1     fq1  0 vol='1.41421356*v(u) + v(xcell1.qb)'
rq1     fq1  xcell1.q  1e15
eqb1    fqb1 0 vol='v(xcell1.q) - 1.41421356*v(u)'
rqb1    fqb1 xcell1.qb 1e15

xcell2   0 0 0 0 rbl vdda 0 bitcell
eq2     fq2  0 vol='1.41421356*v(u) + v(xcell2.qb)'
rq2     fq2  xcell2.q  1e15
eqb2    fqb2 0 vol='v(xcell2.q) - 1.41421356*v(u)'
rqb2    fqb2 xcell2.qb 1e15

xcell3   0 0 0 0 rbl vdda 0 bitcell
eq3     fq3  0 vol='1.41421356*v(u) + v(xcell3.qb)'
rq3     fq3  xcell3.q  1e15
eqb3    fqb3 0 vol='v(xcell3.q) - 1.41421356*v(u)'
rqb3    fqb3 xcell3.qb 1e15

xcell4   0 0 0 0 rbl vdda 0 bitcell
eq4     fq4  0 vol='1.41421356*v(u) + v(xcell4.qb)'
rq4     fq4  xcell4.q  1e15
eqb4    fqb4 0 vol='v(xcell4.q) - 1.41421356*v(u)'
rqb4    fqb4 xcell4.qb 1e15

xcell5   0 0 0 0 rbl vdda 0 bitcell
eq5     fq5  0 vol='1.41421356*v(u) + v(xcell5.qb)'
rq5     fq5  xcell5.q  1e15
eqb5    fqb5 0 vol='v(xcell5.q) - 1.41421356*v(u)'
rqb5    fqb5 xcell5.qb 1e15

xcell6   0 0 0 0 rbl vdda 0 bitcell
eq6     fq6  0 vol='1.41421356*v(u) + v(xcell6.qb)'
rq6     fq6  xcell6.q  1e15
eqb6    fqb6 0 vol='v(xcell6.q) - 1.41421356*v(u)'
rqb6    fqb6 xcell6.qb 1e15

xcell7   0 0 0 0 rbl vdda 0 bitcell
eq7     fq7  0 vol='1.41421356*v(u) + v(xcell7.qb)'
rq7     fq7  xcell7.q  1e15
eqb7    fqb7 0 vol='v(xcell7.q) - 1.41421356*v(u)'
rqb7    fqb7 xcell7.qb 1e15

xcell8   0 0 0 0 rbl vdda 0 bitcell
eq8     fq8  0 vol='1.41421356*v(u) + v(xcell8.qb)'
rq8     fq8  xcell8.q  1e15
eqb8    fqb8 0 vol='v(xcell8.q) - 1.41421356*v(u)'
rqb8    fqb8 xcell8.qb 1e15

xcell9   0 0 0 0 rbl vdda 0 bitcell
eq9     fq9  0 vol='1.41421356*v(u) + v(xcell9.qb)'
rq9     fq9  xcell9.q  1e15
eqb9    fqb9 0 vol='v(xcell9.q) - 1.41421356*v(u)'
rqb9    fqb9 xcell9.qb 1e15

xcell10  0 0 0 0 rbl vdda 0 bitcell
eq10    fq10  0 vol='1.41421356*v(u) + v(xcell10.qb)'
rq10    fq10  xcell10.q  1e15
eqb10   fqb10 0 vol='v(xcell10.q) - 1.41421356*v(u)'
rqb10   fqb10 xcell10.qb 1e15

xcell11  0 0 0 0 rbl vdda 0 bitcell
eq11    fq11  0 vol='1.41421356*v(u) + v(xcell11.qb)'
rq11    fq11  xcell11.q  1e15
eqb11   fqb11 0 vol='v(xcell11.q) - 1.41421356*v(u)'
rqb11   fqb11 xcell11.qb 1e15

xcell12  0 0 0 0 rbl vdda 0 bitcell
eq12    fq12  0 vol='1.41421356*v(u) + v(xcell12.qb)'
rq12    fq12  xcell12.q  1e15
eqb12   fqb12 0 vol='v(xcell12.q) - 1.41421356*v(u)'
rqb12   fqb12 xcell12.qb 1e15

xcell13  0 0 0 0 rbl vdda 0 bitcell
eq13    fq13  0 vol='1.41421356*v(u) + v(xcell13.qb)'
rq13    fq13  xcell13.q  1e15
eqb13   fqb13 0 vol='v(xcell13.q) - 1.41421356*v(u)'
rqb13   fqb13 xcell13.qb 1e15

xcell14  0 0 0 0 rbl vdda 0 bitcell
eq14    fq14  0 vol='1.41421356*v(u) + v(xcell14.qb)'
rq14    fq14  xcell14.q  1e15
eqb14   fqb14 0 vol='v(xcell14.q) - 1.41421356*v(u)'
rqb14   fqb14 xcell14.qb 1e15

xcell15  0 0 0 0 rbl vdda 0 bitcell
eq15    fq15  0 vol='1.41421356*v(u) + v(xcell15.qb)'
rq15    fq15  xcell15.q  1e15
eqb15   fqb15 0 vol='v(xcell15.q) - 1.41421356*v(u)'
rqb15   fqb15 xcell15.qb 1e15

xcell16  0 0 0 0 rbl vdda 0 bitcell
eq16    fq16  0 vol='1.41421356*v(u) + v(xcell16.qb)'
rq16    fq16  xcell16.q  1e15
eqb16   fqb16 0 vol='v(xcell16.q) - 1.41421356*v(u)'
rqb16   fqb16 xcell16.qb 1e15

xcell17  0 0 0 0 rbl vdda 0 bitcell
eq17    fq17  0 vol='1.41421356*v(u) + v(xcell17.qb)'
rq17    fq17  xcell17.q  1e15
eqb17   fqb17 0 vol='v(xcell17.q) - 1.41421356*v(u)'
rqb17   fqb17 xcell17.qb 1e15

xcell18  0 0 0 0 rbl vdda 0 bitcell
eq18    fq18  0 vol='1.41421356*v(u) + v(xcell18.qb)'
rq18    fq18  xcell18.q  1e15
eqb18   fqb18 0 vol='v(xcell18.q) - 1.41421356*v(u)'
rqb18   fqb18 xcell18.qb 1e15

xcell19  0 0 0 0 rbl vdda 0 bitcell
eq19    fq19  0 vol='1.41421356*v(u) + v(xcell19.qb)'
rq19    fq19  xcell19.q  1e15
eqb19   fqb19 0 vol='v(xcell19.q) - 1.41421356*v(u)'
rqb19   fqb19 xcell19.qb 1e15

xcell20  0 0 0 0 rbl vdda 0 bitcell
eq20    fq20  0 vol='1.41421356*v(u) + v(xcell20.qb)'
rq20    fq20  xcell20.q  1e15
eqb20   fqb20 0 vol='v(xcell20.q) - 1.41421356*v(u)'
rqb20   fqb20 xcell20.qb 1e15

xcell21  0 0 0 0 rbl vdda 0 bitcell
eq21    fq21  0 vol='1.41421356*v(u) + v(xcell21.qb)'
rq21    fq21  xcell21.q  1e15
eqb21   fqb21 0 vol='v(xcell21.q) - 1.41421356*v(u)'
rqb21   fqb21 xcell21.qb 1e15

xcell22  0 0 0 0 rbl vdda 0 bitcell
eq22    fq22  0 vol='1.41421356*v(u) + v(xcell22.qb)'
rq22    fq22  xcell22.q  1e15
eqb22   fqb22 0 vol='v(xcell22.q) - 1.41421356*v(u)'
rqb22   fqb22 xcell22.qb 1e15

xcell23  0 0 0 0 rbl vdda 0 bitcell
eq23    fq23  0 vol='1.41421356*v(u) + v(xcell23.qb)'
rq23    fq23  xcell23.q  1e15
eqb23   fqb23 0 vol='v(xcell23.q) - 1.41421356*v(u)'
rqb23   fqb23 xcell23.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb) v(xcell16.q) v(xcell16.qb) v(xcell17.q) v(xcell17.qb) v(xcell18.q) v(xcell18.qb) v(xcell19.q) v(xcell19.qb) v(xcell20.q) v(xcell20.qb) v(xcell21.q) v(xcell21.qb) v(xcell22.q) v(xcell22.qb) v(xcell23.q) v(xcell23.qb)

* QB against Q
alter rq0 = 1e-3
alter rq1 = 1e-3
alter rq2 = 1e-3
alter rq3 = 1e-3
alter rq4 = 1e-3
alter rq5 = 1e-3
alter rq6 = 1e-3
alter rq7 = 1e-3
alter rq8 = 1e-3
alter rq9 = 1e-3
alter rq10 = 1e-3
alter rq11 = 1e-3
alter rq12 = 1e-3
alter rq13 = 1e-3
alter rq14 = 1e-3
alter rq15 = 1e-3
alter rq16 = 1e-3
alter rq17 = 1e-3
alter rq18 = 1e-3
alter rq19 = 1e-3
alter rq20 = 1e-3
alter rq21 = 1e-3
alter rq22 = 1e-3
alter rq23 = 1e-3
dc vu -{{umax}} {{umax}} 0.001
wrdata {{out}}/hold_q_{{tag}}.txt v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb) v(xcell16.q) v(xcell16.qb) v(xcell17.q) v(xcell17.qb) v(xcell18.q) v(xcell18.qb) v(xcell19.q) v(xcell19.qb) v(xcell20.q) v(xcell20.qb) v(xcell21.q) v(xcell21.qb) v(xcell22.q) v(xcell22.qb) v(xcell23.q) v(xcell23.qb)

* Q against QB
alter rq0 = 1e15
alter rq1 = 1e15
alter rq2 = 1e15
alter rq3 = 1e15
alter rq4 = 1e15
alter rq5 = 1e15
alter rq6 = 1e15
alter rq7 = 1e15
alter rq8 = 1e15
alter rq9 = 1e15
alter rq10 = 1e15
alter rq11 = 1e15
alter rq12 = 1e15
alter rq13 = 1e15
alter rq14 = 1e15
alter rq15 = 1e15
alter rq16 = 1e15
alter rq17 = 1e15
alter rq18 = 1e15
alter rq19 = 1e15
alter rq20 = 1e15
alter rq21 = 1e15
alter rq22 = 1e15
alter rq23 = 1e15
alter rqb0 = 1e-3
alter rqb1 = 1e-3
alter rqb2 = 1e-3
alter rqb3 = 1e-3
alter rqb4 = 1e-3
alter rqb5 = 1e-3
alter rqb6 = 1e-3
alter rqb7 = 1e-3
alter rqb8 = 1e-3
alter rqb9 = 1e-3
alter rqb10 = 1e-3
alter rqb11 = 1e-3
alter rqb12 = 1e-3
alter rqb13 = 1e-3
alter rqb14 = 1e-3
alter rqb15 = 1e-3
alter rqb16 = 1e-3
alter rqb17 = 1e-3
alter rqb18 = 1e-3
alter rqb19 = 1e-3
alter rqb20 = 1e-3
alter rqb21 = 1e-3
alter rqb22 = 1e-3
alter rqb23 = 1e-3
dc vu -{{umax}} {{umax}} 0.001
wrdata {{out}}/hold_qb_{{tag}}.txt v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb) v(xcell16.q) v(xcell16.qb) v(xcell17.q) v(xcell17.qb) v(xcell18.q) v(xcell18.qb) v(xcell19.q) v(xcell19.qb) v(xcell20.q) v(xcell20.qb) v(xcell21.q) v(xcell21.qb) v(xcell22.q) v(xcell22.qb) v(xcell23.q) v(xcell23.qb)
echo "hold = done"
.endc

.end
