* ============================================================================
* mismatch_dc.sp : trip and read-current spread of separate instances
* ============================================================================

* Mismatch is switched on over the header's setting, and the seed is given
* ahead of the header because ngspice keeps the first seed option it reads.
* Each cell and each sense stage is an instance of its own, so each draws its
* own sample. Every cell holds 1 with RWL at VDD on its own ammeter, and every
* stage has its load on (PREB high), all on the one swept bitline.
.option seed={{seed}}
.include {{header}}
.param MC_MM_SWITCH=1
.include {{netlist}}
.include {{cell_devices}}

vvdd      vdd       0  {vdd}
vbl       bl        0  {vdd}

* ----------------------------------------------------------------------------
* Read stacks
* ----------------------------------------------------------------------------
vi0    bl bl0    0
vi1    bl bl1    0
vi2    bl bl2    0
vi3    bl bl3    0
vi4    bl bl4    0
vi5    bl bl5    0
vi6    bl bl6    0
vi7    bl bl7    0
vi8    bl bl8    0
vi9    bl bl9    0
vi10   bl bl10   0
vi11   bl bl11   0
vi12   bl bl12   0
vi13   bl bl13   0
vi14   bl bl14   0
vi15   bl bl15   0
vi16   bl bl16   0
vi17   bl bl17   0
vi18   bl bl18   0
vi19   bl bl19   0
vi20   bl bl20   0
vi21   bl bl21   0
vi22   bl bl22   0
vi23   bl bl23   0

xcell0    vdd vdd vdd 0 bl0    vdd 0 bitcell_devices
xcell1    vdd vdd vdd 0 bl1    vdd 0 bitcell_devices
xcell2    vdd vdd vdd 0 bl2    vdd 0 bitcell_devices
xcell3    vdd vdd vdd 0 bl3    vdd 0 bitcell_devices
xcell4    vdd vdd vdd 0 bl4    vdd 0 bitcell_devices
xcell5    vdd vdd vdd 0 bl5    vdd 0 bitcell_devices
xcell6    vdd vdd vdd 0 bl6    vdd 0 bitcell_devices
xcell7    vdd vdd vdd 0 bl7    vdd 0 bitcell_devices
xcell8    vdd vdd vdd 0 bl8    vdd 0 bitcell_devices
xcell9    vdd vdd vdd 0 bl9    vdd 0 bitcell_devices
xcell10   vdd vdd vdd 0 bl10   vdd 0 bitcell_devices
xcell11   vdd vdd vdd 0 bl11   vdd 0 bitcell_devices
xcell12   vdd vdd vdd 0 bl12   vdd 0 bitcell_devices
xcell13   vdd vdd vdd 0 bl13   vdd 0 bitcell_devices
xcell14   vdd vdd vdd 0 bl14   vdd 0 bitcell_devices
xcell15   vdd vdd vdd 0 bl15   vdd 0 bitcell_devices
xcell16   vdd vdd vdd 0 bl16   vdd 0 bitcell_devices
xcell17   vdd vdd vdd 0 bl17   vdd 0 bitcell_devices
xcell18   vdd vdd vdd 0 bl18   vdd 0 bitcell_devices
xcell19   vdd vdd vdd 0 bl19   vdd 0 bitcell_devices
xcell20   vdd vdd vdd 0 bl20   vdd 0 bitcell_devices
xcell21   vdd vdd vdd 0 bl21   vdd 0 bitcell_devices
xcell22   vdd vdd vdd 0 bl22   vdd 0 bitcell_devices
xcell23   vdd vdd vdd 0 bl23   vdd 0 bitcell_devices

* ----------------------------------------------------------------------------
* Sense stages
* ----------------------------------------------------------------------------
xsense0   bl vdd 0 q0    vdd 0 rbl_sense
xsense1   bl vdd 0 q1    vdd 0 rbl_sense
xsense2   bl vdd 0 q2    vdd 0 rbl_sense
xsense3   bl vdd 0 q3    vdd 0 rbl_sense
xsense4   bl vdd 0 q4    vdd 0 rbl_sense
xsense5   bl vdd 0 q5    vdd 0 rbl_sense
xsense6   bl vdd 0 q6    vdd 0 rbl_sense
xsense7   bl vdd 0 q7    vdd 0 rbl_sense
xsense8   bl vdd 0 q8    vdd 0 rbl_sense
xsense9   bl vdd 0 q9    vdd 0 rbl_sense
xsense10  bl vdd 0 q10   vdd 0 rbl_sense
xsense11  bl vdd 0 q11   vdd 0 rbl_sense
xsense12  bl vdd 0 q12   vdd 0 rbl_sense
xsense13  bl vdd 0 q13   vdd 0 rbl_sense
xsense14  bl vdd 0 q14   vdd 0 rbl_sense
xsense15  bl vdd 0 q15   vdd 0 rbl_sense
xsense16  bl vdd 0 q16   vdd 0 rbl_sense
xsense17  bl vdd 0 q17   vdd 0 rbl_sense
xsense18  bl vdd 0 q18   vdd 0 rbl_sense
xsense19  bl vdd 0 q19   vdd 0 rbl_sense
xsense20  bl vdd 0 q20   vdd 0 rbl_sense
xsense21  bl vdd 0 q21   vdd 0 rbl_sense
xsense22  bl vdd 0 q22   vdd 0 rbl_sense
xsense23  bl vdd 0 q23   vdd 0 rbl_sense

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7) i(vi8) i(vi9) i(vi10) i(vi11) i(vi12) i(vi13) i(vi14) i(vi15) i(vi16) i(vi17) i(vi18) i(vi19) i(vi20) i(vi21) i(vi22) i(vi23)
save v(xsense0.so) v(xsense1.so) v(xsense2.so) v(xsense3.so) v(xsense4.so) v(xsense5.so) v(xsense6.so) v(xsense7.so) v(xsense8.so) v(xsense9.so) v(xsense10.so) v(xsense11.so) v(xsense12.so) v(xsense13.so) v(xsense14.so) v(xsense15.so) v(xsense16.so) v(xsense17.so) v(xsense18.so) v(xsense19.so) v(xsense20.so) v(xsense21.so) v(xsense22.so) v(xsense23.so)
dc vbl 0 {{vdd_stop}} 0.01
wrdata {{out}}/mismatch_cells.txt i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7) i(vi8) i(vi9) i(vi10) i(vi11) i(vi12) i(vi13) i(vi14) i(vi15) i(vi16) i(vi17) i(vi18) i(vi19) i(vi20) i(vi21) i(vi22) i(vi23)
wrdata {{out}}/mismatch_trips.txt v(xsense0.so) v(xsense1.so) v(xsense2.so) v(xsense3.so) v(xsense4.so) v(xsense5.so) v(xsense6.so) v(xsense7.so) v(xsense8.so) v(xsense9.so) v(xsense10.so) v(xsense11.so) v(xsense12.so) v(xsense13.so) v(xsense14.so) v(xsense15.so) v(xsense16.so) v(xsense17.so) v(xsense18.so) v(xsense19.so) v(xsense20.so) v(xsense21.so) v(xsense22.so) v(xsense23.so)
echo "mismatch_dc = done"
.endc

.end
