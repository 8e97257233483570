* ============================================================================
* dc_currents.sp : bitline currents of the read path against RBL
* ============================================================================

* Every group hangs on the swept bitline through an ammeter of its own, so one
* sweep gives all the curves. A positive current leaves the bitline to ground.
* Cells are held in their state through the write port (WWL at VDD, the write
* bitlines driven), which touches nothing on RBL and keeps the sweep free of
* bistable nodes. The dummy-row cells of the replica columns, whose state the
* array leaves unset, hold 1, the state that leaks most.

.include {{header}}
.include {{netlist}}
.include {{cell_devices}}

* ----------------------------------------------------------------------------
* Supplies and the swept bitline
* ----------------------------------------------------------------------------
vvdd      vdd       0  {vdd}
vbl       bl        0  {vdd}
vtrip     bl_trip   0  {vdd}

vi_stack  bl  bl_stack   0
vi_other  bl  bl_other   0
vi_read0  bl  bl_read0   0
vi_stacks bl  bl_stacks  0
vi_rep    bl  bl_rep     0

* ----------------------------------------------------------------------------
* Data column reading 1
* ----------------------------------------------------------------------------
* the selected cell alone, RWL at VDD, holding 1
xstack    vdd vdd vdd 0   bl_stack  vdd 0 bitcell_devices

* the rest: 15 unselected cells holding 0 and the sense stage in the read
xother0    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother1    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother2    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother3    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother4    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother5    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother6    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother7    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother8    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother9    vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother10   vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother11   vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother12   vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother13   vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xother14   vdd 0   0   vdd bl_other  vdd 0 bitcell_devices
xsother   bl_other  vdd 0 q_other  vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Data column reading 0
* ----------------------------------------------------------------------------
xread0_0  vdd vdd 0   vdd bl_read0  vdd 0 bitcell_devices
xread0_1   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_2   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_3   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_4   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_5   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_6   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_7   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_8   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_9   vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_10  vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_11  vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_12  vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_13  vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_14  vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xread0_15  vdd 0   vdd 0   bl_read0  vdd 0 bitcell_devices
xsread0   bl_read0  vdd 0 q_read0  vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Replica bitline
* ----------------------------------------------------------------------------
* the k stacks of rows 7 and 8, RWLR at VDD
xstacks0   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks1   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks2   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks3   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks4   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks5   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks6   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices
xstacks7   vdd vdd vdd 0   bl_stacks vdd 0 bitcell_devices

* the other 56 replica cells and the 8 dummy-row cells, and the replica stage
* with SAE tied high as in the timer
xrep0      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep1      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep2      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep3      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep4      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep5      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep6      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep7      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep8      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep9      vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep10     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep11     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep12     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep13     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep14     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep15     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep16     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep17     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep18     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep19     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep20     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep21     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep22     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep23     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep24     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep25     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep26     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep27     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep28     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep29     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep30     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep31     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep32     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep33     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep34     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep35     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep36     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep37     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep38     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep39     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep40     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep41     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep42     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep43     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep44     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep45     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep46     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep47     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep48     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep49     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep50     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep51     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep52     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep53     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep54     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep55     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep56     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep57     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep58     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep59     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep60     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep61     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep62     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xrep63     vdd 0   vdd 0   bl_rep    vdd 0 bitcell_devices
xsrep     bl_rep    vdd vdd det vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Sense trip, load on, on a bitline of its own
* ----------------------------------------------------------------------------
xstrip    bl_trip   vdd 0 q_trip   vdd 0 rbl_sense

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vi_stack) i(vi_other) i(vi_read0) i(vi_stacks) i(vi_rep) v(xsother.so)
dc vbl 0 {{vdd_stop}} 0.01
wrdata {{out}}/dc_currents.txt i(vi_stack) i(vi_other) i(vi_read0) i(vi_stacks) i(vi_rep)

* the trip again in 0.2 mV steps, 20 mV either side of the coarse one
meas dc trip_coarse when v(xsother.so)={{half}} fall=1
let trip_low  = trip_coarse - 0.02
let trip_high = trip_coarse + 0.02
save v(xstrip.so)
dc vtrip $&trip_low $&trip_high 0.0002
wrdata {{out}}/dc_trip.txt v(xstrip.so)
echo "dc_currents = done"
.endc

.end
