* fine_bank, 64-unit thermometer varactor bank

.subckt fine_bank tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd vss

* varactor gate bias
* A stiff 12 kohm divider and 10 kohm feeds let the rails follow a step of the tank common mode
* (a new current code or mode moves ct) within about 10 ns, where 100 kohm took about 90 ns.
xdivider_top vdd gate_bias vss rppd w=0.5u l=8.55u $ 4.5 kohm, 100 uA
* The 0.75 V gate bias (5/8 of vdd) keeps an on unit strongly inverted over the whole swing.
xdivider_bottom gate_bias vss vss rppd w=0.5u l=14.25u
xdecap gate_bias vss cap_cmim w=20u l=20u $ 0.6 pF, filters supply steps from the drivers
cgate_bias gate_bias vss 2f $ wire

* coupling to the tank
xcouple_p varactor_p tank_p cap_cmim w=20u l=20u $ 0.6 pF, 0.9 of the swing onto 32 varactors
xcouple_n varactor_n tank_n cap_cmim w=20u l=20u
xfeed_p varactor_p gate_bias vss rppd w=0.5u l=19u $ 10 kohm, 1.5 % more tank loss
xfeed_n varactor_n gate_bias vss rppd w=0.5u l=19u
cvaractor_p varactor_p vss 20f $ wire, rail along the 64 units
cvaractor_n varactor_n vss 20f $ wire

* units
* Even units sit on tank_p and odd units on tank_n. One varactor a unit halves the NQS devices, which
* are most of the bank's simulation time, and an odd code leaves under 0.1 % imbalance.
xunit63 varactor_n fine63 vdd vss fine_bank_unit
xunit62 varactor_p fine62 vdd vss fine_bank_unit
xunit61 varactor_n fine61 vdd vss fine_bank_unit
xunit60 varactor_p fine60 vdd vss fine_bank_unit
xunit59 varactor_n fine59 vdd vss fine_bank_unit
xunit58 varactor_p fine58 vdd vss fine_bank_unit
xunit57 varactor_n fine57 vdd vss fine_bank_unit
xunit56 varactor_p fine56 vdd vss fine_bank_unit
xunit55 varactor_n fine55 vdd vss fine_bank_unit
xunit54 varactor_p fine54 vdd vss fine_bank_unit
xunit53 varactor_n fine53 vdd vss fine_bank_unit
xunit52 varactor_p fine52 vdd vss fine_bank_unit
xunit51 varactor_n fine51 vdd vss fine_bank_unit
xunit50 varactor_p fine50 vdd vss fine_bank_unit
xunit49 varactor_n fine49 vdd vss fine_bank_unit
xunit48 varactor_p fine48 vdd vss fine_bank_unit
xunit47 varactor_n fine47 vdd vss fine_bank_unit
xunit46 varactor_p fine46 vdd vss fine_bank_unit
xunit45 varactor_n fine45 vdd vss fine_bank_unit
xunit44 varactor_p fine44 vdd vss fine_bank_unit
xunit43 varactor_n fine43 vdd vss fine_bank_unit
xunit42 varactor_p fine42 vdd vss fine_bank_unit
xunit41 varactor_n fine41 vdd vss fine_bank_unit
xunit40 varactor_p fine40 vdd vss fine_bank_unit
xunit39 varactor_n fine39 vdd vss fine_bank_unit
xunit38 varactor_p fine38 vdd vss fine_bank_unit
xunit37 varactor_n fine37 vdd vss fine_bank_unit
xunit36 varactor_p fine36 vdd vss fine_bank_unit
xunit35 varactor_n fine35 vdd vss fine_bank_unit
xunit34 varactor_p fine34 vdd vss fine_bank_unit
xunit33 varactor_n fine33 vdd vss fine_bank_unit
xunit32 varactor_p fine32 vdd vss fine_bank_unit
xunit31 varactor_n fine31 vdd vss fine_bank_unit
xunit30 varactor_p fine30 vdd vss fine_bank_unit
xunit29 varactor_n fine29 vdd vss fine_bank_unit
xunit28 varactor_p fine28 vdd vss fine_bank_unit
xunit27 varactor_n fine27 vdd vss fine_bank_unit
xunit26 varactor_p fine26 vdd vss fine_bank_unit
xunit25 varactor_n fine25 vdd vss fine_bank_unit
xunit24 varactor_p fine24 vdd vss fine_bank_unit
xunit23 varactor_n fine23 vdd vss fine_bank_unit
xunit22 varactor_p fine22 vdd vss fine_bank_unit
xunit21 varactor_n fine21 vdd vss fine_bank_unit
xunit20 varactor_p fine20 vdd vss fine_bank_unit
xunit19 varactor_n fine19 vdd vss fine_bank_unit
xunit18 varactor_p fine18 vdd vss fine_bank_unit
xunit17 varactor_n fine17 vdd vss fine_bank_unit
xunit16 varactor_p fine16 vdd vss fine_bank_unit
xunit15 varactor_n fine15 vdd vss fine_bank_unit
xunit14 varactor_p fine14 vdd vss fine_bank_unit
xunit13 varactor_n fine13 vdd vss fine_bank_unit
xunit12 varactor_p fine12 vdd vss fine_bank_unit
xunit11 varactor_n fine11 vdd vss fine_bank_unit
xunit10 varactor_p fine10 vdd vss fine_bank_unit
xunit9 varactor_n fine9 vdd vss fine_bank_unit
xunit8 varactor_p fine8 vdd vss fine_bank_unit
xunit7 varactor_n fine7 vdd vss fine_bank_unit
xunit6 varactor_p fine6 vdd vss fine_bank_unit
xunit5 varactor_n fine5 vdd vss fine_bank_unit
xunit4 varactor_p fine4 vdd vss fine_bank_unit
xunit3 varactor_n fine3 vdd vss fine_bank_unit
xunit2 varactor_p fine2 vdd vss fine_bank_unit
xunit1 varactor_n fine1 vdd vss fine_bank_unit
xunit0 varactor_p fine0 vdd vss fine_bank_unit

.ends fine_bank

* fine unit
* A high line pulls the channel to vss under the 0.75 V gate, so the unit is inverted and at its largest capacitance.
.subckt fine_bank_unit varactor line vdd vss
xdrive_n channel line vss vss sg13_lv_nmos w=1u l=0.13u $ 0.7 kohm in series with the varactor, Q above 30
xdrive_p channel line vdd vdd sg13_lv_pmos w=1u l=0.13u
xvaractor channel varactor channel vss sg13_lv_nmos w=0.15u l=0.2u rfmode=1 $ 1.0 fF swing at slow, l sets it where w barely does
cchannel channel vss 1f $ wire
.ends fine_bank_unit
