* ============================================================================
* hold_snm.sp : butterfly of one bitcell at VRET
* ============================================================================

* ----------------------------------------------------------------------------
* Sleep state
* ----------------------------------------------------------------------------
vpar     pvret  0  {vret}
vdda     vdda   0  {vret}
vss      vss    0  0
vrbl     rbl    0  {vdd}
vwwl     wwl    0  0
vrwl     rwl    0  0
vwbl     wbl    0  0
vwblb    wblb   0  0

xcell    wwl rwl wbl wblb rbl vdda vss  bitcell

* ----------------------------------------------------------------------------
* Storage nodes forced along the rotated axis
* ----------------------------------------------------------------------------
* u = (Q - QB)/sqrt(2) is swept. Each node is driven through a resistor that
* is switched between 1 mohm (forced) and 1e15 ohm (released), so both
* half-cell curves come from one cell and one mismatch draw.
vu       u      0  0
eq       fq     0  vol='1.41421356*v(u) + v(xcell.qb)'
rq       fq     xcell.q    1e15
eqb      fqb    0  vol='v(xcell.q) - 1.41421356*v(u)'
rqb      fqb    xcell.qb   1e15

.control
set num_threads=1
op
let vr    = v(pvret)
let umax  = vr/sqrt(2)
let umin  = -umax
set umin  = $&umin
set umax  = $&umax
set ustep = 1m

* QB against Q
alter rq  = 1e-3
alter rqb = 1e15
dc vu $umin $umax $ustep

* Q against QB
alter rq  = 1e15
alter rqb = 1e-3
dc vu $umin $umax $ustep

* Half-cell curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt dc1.v(xcell.q) dc1.v(xcell.qb) dc2.v(xcell.q) dc2.v(xcell.qb)

* Rotated curves and lobes
let vr    = dc1.v(pvret)[0]
let ua    = dc1.v(u)
let ub    = dc2.v(u)
let wa    = (dc1.v(xcell.q) + dc1.v(xcell.qb))/sqrt(2)
let wb    = (dc2.v(xcell.q) + dc2.v(xcell.qb))/sqrt(2)
let npts  = length(ua)
let nptsb = length(ub)
let span  = dc1.v(xcell.qb)[0] - dc1.v(xcell.qb)[npts-1]
let gap   = wa - wb
let inlow = ua lt 0
let low   = vecmax(inlow*gap - (1 - inlow)*1)/sqrt(2)
let high  = vecmax((inlow - 1)*gap - inlow*1)/sqrt(2)

* A short sweep or a flat curve means the run failed, so no figure is printed.
if (npts = nptsb) & (npts > 100) & (span > 0.8*vr)
  let snm_low_mv  = 1000*low
  let snm_high_mv = 1000*high
  let snm_mv      = snm_low_mv
  if high < low
    let snm_mv = snm_high_mv
  end
  echo "snm_mv = $&snm_mv"
  echo "snm_low_mv = $&snm_low_mv"
  echo "snm_high_mv = $&snm_high_mv"
else
  echo "hold_snm: butterfly incomplete, points $&npts $&nptsb, span $&span"
end
.endc
.end
