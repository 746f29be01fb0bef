Bang-bang detector offset search
vdd vdd 0 {vdd}
* drivers on their own supply
vdrv vdrv 0 {vdd}

.param period=6.6667n start=1n
* skew in ps, positive when the divider edge leads clk
.param skew=0
* lines up the divider drivers with the clock driver at tt
.param align=71p

* reference clock, two kit inverters like the reference buffer's output
vclk clk_src 0 pulse(0 {vdd} {start-15p} 100p 100p {period/2-100p} {period})
xclk_n1 clk_mid clk_src 0 0 sg13_lv_nmos w=3u l=0.13u
xclk_p1 clk_mid clk_src vdrv vdrv sg13_lv_pmos w=6u l=0.13u
xclk_n2 clk clk_mid 0 0 sg13_lv_nmos w=10u l=0.13u
xclk_p2 clk clk_mid vdrv vdrv sg13_lv_pmos w=20u l=0.13u
cclk clk 0 30f

* divider outputs, a late cycle first and then the cycle under test
.param r0={start+20p+align} r1={start+period-skew*1e-12+align}
.param low=2.5n edge=30p
vdiv div_src 0 pwl(0 0
+ {r0-edge/2} 0 {r0+edge/2} {vdd} {r0+low} {vdd} {r0+low+edge} 0
+ {r1-edge/2} 0 {r1+edge/2} {vdd} {r1+low} {vdd} {r1+low+edge} 0)
vdivb divb_src 0 pwl(0 {vdd}
+ {r0-edge/2} {vdd} {r0+edge/2} 0 {r0+low} 0 {r0+low+edge} {vdd}
+ {r1-edge/2} {vdd} {r1+edge/2} 0 {r1+low} 0 {r1+low+edge} {vdd})
xdp_n1 dp_mid div_src 0 0 sg13_lv_nmos w=1u l=0.13u
xdp_p1 dp_mid div_src vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdp_n2 d_p dp_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdp_p2 d_p dp_mid vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xdn_n1 dn_mid divb_src 0 0 sg13_lv_nmos w=1u l=0.13u
xdn_p1 dn_mid divb_src vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdn_n2 d_n dn_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdn_p2 d_n dn_mid vdrv vdrv sg13_lv_pmos w=3u l=0.13u
cdp d_p 0 4f
cdn d_n 0 4f

xdut clk d_p d_n early vdd 0 bbpd
cearly early 0 5f

.tran 1p {start+2*period+400p} 0 2p

* successive approximation on the skew
* The early sample time is start + 2 periods + 200 ps, written out because control lines see no parameters.
.control
set num_threads=1
set low = -40
set high = 40
repeat 9
  setplot const
  let middle = ($low + $high)/2
  alterparam skew = $&middle
  reset
  run
  meas tran clk_edge when v(clk)=0.6 rise=2
  meas tran dp_edge when v(d_p)=0.6 rise=2
  meas tran early_v find v(early) at=14.5334n
  if early_v > 0.6
    set high = "$&const.middle"
  else
    set low = "$&const.middle"
  end
end
* no figure unless the flip lies inside the search range
let offset_ps = ($low + $high)/2 + (clk_edge - dp_edge)*1e12 - const.middle
let inside = ($low + 39.9) * (39.9 - $high)
if inside > 0
  echo "offset_ps = $&offset_ps"
else
  echo "offset search found no flip between -40 and 40 ps"
end
.endc

.end
