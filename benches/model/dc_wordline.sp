* ============================================================================
* dc_wordline.sp : read stack current against RBL and wordline level
* ============================================================================

* One stack holding 1 for each wordline level from 0 to VDD, each on the swept
* bitline through an ammeter of its own, so one sweep gives the whole table.
* The model follows the rising RWL and RWLR through it.

.include {{header}}
.include {{netlist}}
.include {{cell_devices}}

vvdd  vdd  0  {vdd}
vbl   bl   0  {vdd}

* ----------------------------------------------------------------------------
* Stacks at each wordline level
* ----------------------------------------------------------------------------
vw0   w0   0  {0*vdd/44}
vi0   bl   b0   0
xs0   vdd w0   vdd 0 b0   vdd 0 bitcell_devices
vw1   w1   0  {1*vdd/44}
vi1   bl   b1   0
xs1   vdd w1   vdd 0 b1   vdd 0 bitcell_devices
vw2   w2   0  {2*vdd/44}
vi2   bl   b2   0
xs2   vdd w2   vdd 0 b2   vdd 0 bitcell_devices
vw3   w3   0  {3*vdd/44}
vi3   bl   b3   0
xs3   vdd w3   vdd 0 b3   vdd 0 bitcell_devices
vw4   w4   0  {4*vdd/44}
vi4   bl   b4   0
xs4   vdd w4   vdd 0 b4   vdd 0 bitcell_devices
vw5   w5   0  {5*vdd/44}
vi5   bl   b5   0
xs5   vdd w5   vdd 0 b5   vdd 0 bitcell_devices
vw6   w6   0  {6*vdd/44}
vi6   bl   b6   0
xs6   vdd w6   vdd 0 b6   vdd 0 bitcell_devices
vw7   w7   0  {7*vdd/44}
vi7   bl   b7   0
xs7   vdd w7   vdd 0 b7   vdd 0 bitcell_devices
vw8   w8   0  {8*vdd/44}
vi8   bl   b8   0
xs8   vdd w8   vdd 0 b8   vdd 0 bitcell_devices
vw9   w9   0  {9*vdd/44}
vi9   bl   b9   0
xs9   vdd w9   vdd 0 b9   vdd 0 bitcell_devices
vw10  w10  0  {10*vdd/44}
vi10  bl   b10  0
xs10  vdd w10  vdd 0 b10  vdd 0 bitcell_devices
vw11  w11  0  {11*vdd/44}
vi11  bl   b11  0
xs11  vdd w11  vdd 0 b11  vdd 0 bitcell_devices
vw12  w12  0  {12*vdd/44}
vi12  bl   b12  0
xs12  vdd w12  vdd 0 b12  vdd 0 bitcell_devices
vw13  w13  0  {13*vdd/44}
vi13  bl   b13  0
xs13  vdd w13  vdd 0 b13  vdd 0 bitcell_devices
vw14  w14  0  {14*vdd/44}
vi14  bl   b14  0
xs14  vdd w14  vdd 0 b14  vdd 0 bitcell_devices
vw15  w15  0  {15*vdd/44}
vi15  bl   b15  0
xs15  vdd w15  vdd 0 b15  vdd 0 bitcell_devices
vw16  w16  0  {16*vdd/44}
vi16  bl   b16  0
xs16  vdd w16  vdd 0 b16  vdd 0 bitcell_devices
vw17  w17  0  {17*vdd/44}
vi17  bl   b17  0
xs17  vdd w17  vdd 0 b17  vdd 0 bitcell_devices
vw18  w18  0  {18*vdd/44}
vi18  bl   b18  0
xs18  vdd w18  vdd 0 b18  vdd 0 bitcell_devices
vw19  w19  0  {19*vdd/44}
vi19  bl   b19  0
xs19  vdd w19  vdd 0 b19  vdd 0 bitcell_devices
vw20  w20  0  {20*vdd/44}
vi20  bl   b20  0
xs20  vdd w20  vdd 0 b20  vdd 0 bitcell_devices
vw21  w21  0  {21*vdd/44}
vi21  bl   b21  0
xs21  vdd w21  vdd 0 b21  vdd 0 bitcell_devices
vw22  w22  0  {22*vdd/44}
vi22  bl   b22  0
xs22  vdd w22  vdd 0 b22  vdd 0 bitcell_devices
vw23  w23  0  {23*vdd/44}
vi23  bl   b23  0
xs23  vdd w23  vdd 0 b23  vdd 0 bitcell_devices
vw24  w24  0  {24*vdd/44}
vi24  bl   b24  0
xs24  vdd w24  vdd 0 b24  vdd 0 bitcell_devices
vw25  w25  0  {25*vdd/44}
vi25  bl   b25  0
xs25  vdd w25  vdd 0 b25  vdd 0 bitcell_devices
vw26  w26  0  {26*vdd/44}
vi26  bl   b26  0
xs26  vdd w26  vdd 0 b26  vdd 0 bitcell_devices
vw27  w27  0  {27*vdd/44}
vi27  bl   b27  0
xs27  vdd w27  vdd 0 b27  vdd 0 bitcell_devices
vw28  w28  0  {28*vdd/44}
vi28  bl   b28  0
xs28  vdd w28  vdd 0 b28  vdd 0 bitcell_devices
vw29  w29  0  {29*vdd/44}
vi29  bl   b29  0
xs29  vdd w29  vdd 0 b29  vdd 0 bitcell_devices
vw30  w30  0  {30*vdd/44}
vi30  bl   b30  0
xs30  vdd w30  vdd 0 b30  vdd 0 bitcell_devices
vw31  w31  0  {31*vdd/44}
vi31  bl   b31  0
xs31  vdd w31  vdd 0 b31  vdd 0 bitcell_devices
vw32  w32  0  {32*vdd/44}
vi32  bl   b32  0
xs32  vdd w32  vdd 0 b32  vdd 0 bitcell_devices
vw33  w33  0  {33*vdd/44}
vi33  bl   b33  0
xs33  vdd w33  vdd 0 b33  vdd 0 bitcell_devices
vw34  w34  0  {34*vdd/44}
vi34  bl   b34  0
xs34  vdd w34  vdd 0 b34  vdd 0 bitcell_devices
vw35  w35  0  {35*vdd/44}
vi35  bl   b35  0
xs35  vdd w35  vdd 0 b35  vdd 0 bitcell_devices
vw36  w36  0  {36*vdd/44}
vi36  bl   b36  0
xs36  vdd w36  vdd 0 b36  vdd 0 bitcell_devices
vw37  w37  0  {37*vdd/44}
vi37  bl   b37  0
xs37  vdd w37  vdd 0 b37  vdd 0 bitcell_devices
vw38  w38  0  {38*vdd/44}
vi38  bl   b38  0
xs38  vdd w38  vdd 0 b38  vdd 0 bitcell_devices
vw39  w39  0  {39*vdd/44}
vi39  bl   b39  0
xs39  vdd w39  vdd 0 b39  vdd 0 bitcell_devices
vw40  w40  0  {40*vdd/44}
vi40  bl   b40  0
xs40  vdd w40  vdd 0 b40  vdd 0 bitcell_devices
vw41  w41  0  {41*vdd/44}
vi41  bl   b41  0
xs41  vdd w41  vdd 0 b41  vdd 0 bitcell_devices
vw42  w42  0  {42*vdd/44}
vi42  bl   b42  0
xs42  vdd w42  vdd 0 b42  vdd 0 bitcell_devices
vw43  w43  0  {43*vdd/44}
vi43  bl   b43  0
xs43  vdd w43  vdd 0 b43  vdd 0 bitcell_devices
vw44  w44  0  {44*vdd/44}
vi44  bl   b44  0
xs44  vdd w44  vdd 0 b44  vdd 0 bitcell_devices

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7) i(vi8) i(vi9) i(vi10) i(vi11) i(vi12) i(vi13) i(vi14) i(vi15) i(vi16) i(vi17) i(vi18) i(vi19) i(vi20) i(vi21) i(vi22) i(vi23) i(vi24) i(vi25) i(vi26) i(vi27) i(vi28) i(vi29) i(vi30) i(vi31) i(vi32) i(vi33) i(vi34) i(vi35) i(vi36) i(vi37) i(vi38) i(vi39) i(vi40) i(vi41) i(vi42) i(vi43) i(vi44)
dc vbl 0 {{vdd_stop}} 0.01
wrdata {{out}}/dc_wordline.txt i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7) i(vi8) i(vi9) i(vi10) i(vi11) i(vi12) i(vi13) i(vi14) i(vi15) i(vi16) i(vi17) i(vi18) i(vi19) i(vi20) i(vi21) i(vi22) i(vi23) i(vi24) i(vi25) i(vi26) i(vi27) i(vi28) i(vi29) i(vi30) i(vi31) i(vi32) i(vi33) i(vi34) i(vi35) i(vi36) i(vi37) i(vi38) i(vi39) i(vi40) i(vi41) i(vi42) i(vi43) i(vi44)
echo "dc_wordline = done"
.endc

.end
