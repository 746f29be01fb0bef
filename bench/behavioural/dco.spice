* Behavioural DCO: quadrature resonator tuned by the code lines

.subckt dco_behavioural tank_p tank_n coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss
+ params: f_bottom=4.35e9 band_step=12e6 fine_unit=0.3e6 amplitude=0.75 scale=1e-10

* codes from the line voltages
bfine fine_code vss v='(v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)+v(fine8)+v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)+v(fine16)+v(fine17)+v(fine18)+v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)+v(fine24)+v(fine25)+v(fine26)+v(fine27)+v(fine28)+v(fine29)+v(fine30)+v(fine31)+v(fine32)+v(fine33)+v(fine34)+v(fine35)+v(fine36)+v(fine37)+v(fine38)+v(fine39)+v(fine40)+v(fine41)+v(fine42)+v(fine43)+v(fine44)+v(fine45)+v(fine46)+v(fine47)+v(fine48)+v(fine49)+v(fine50)+v(fine51)+v(fine52)+v(fine53)+v(fine54)+v(fine55)+v(fine56)+v(fine57)+v(fine58)+v(fine59)+v(fine60)+v(fine61)+v(fine62)+v(fine63))/max(v(vdd),0.1)'
bcoarse coarse_code vss v='(1*v(coarse0)+2*v(coarse1)+4*v(coarse2)+8*v(coarse3)+16*v(coarse4)+32*v(coarse5))/max(v(vdd),0.1)'
bomega omega vss v='2*pi*(f_bottom+band_step*v(coarse_code)-fine_unit*v(fine_code))*1e-9'

* resonator, x and y in units of the amplitude; the loss term holds the radius at 1
cx x vss {scale}
cy y vss {scale}
bx vss x i='{scale}*1e9*(v(omega)*v(y)+0.02*v(omega)*(1-v(x)*v(x)-v(y)*v(y))*v(x))'
by vss y i='{scale}*1e9*(-v(omega)*v(x)+0.02*v(omega)*(1-v(x)*v(x)-v(y)*v(y))*v(y))'

* tank swing behind the tank's own resistance
bp p_open vss v='v(vdd)+amplitude/2*v(x)'
bn n_open vss v='v(vdd)-amplitude/2*v(x)'
rp p_open tank_p 150
rn n_open tank_n 150
.ends dco_behavioural
