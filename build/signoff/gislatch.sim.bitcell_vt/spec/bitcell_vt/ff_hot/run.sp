* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 klu method=gear reltol=1e-4
.temp 85
.param vdd=1.32
.param vlp=0.84
.param vwwl=1.32
.include cells.spice
vdd  vdd 0 {vdd}
xa1  vdd vdd qa1 0 sg13_lv_nmos w=0.15u l=0.13u
xa2  vdd vdd qa2 0 sg13_lv_nmos w=0.15u l=0.18u
xa3  vdd vdd qa3 0 sg13_lv_nmos w=0.15u l=0.25u
xa4  vdd vdd qa4 0 sg13_lv_nmos w=0.15u l=0.35u
xa5  vdd vdd qa5 0 sg13_lv_nmos w=0.30u l=0.13u
xa6  vdd vdd qa6 0 sg13_lv_nmos w=0.30u l=0.18u
xa7  vdd vdd qa7 0 sg13_lv_nmos w=0.30u l=0.25u
xa8  vdd vdd qa8 0 sg13_lv_nmos w=0.30u l=0.35u
ia1  qa1 0 100n
ia2  qa2 0 100n
ia3  qa3 0 100n
ia4  qa4 0 100n
ia5  qa5 0 100n
ia6  qa6 0 100n
ia7  qa7 0 100n
ia8  qa8 0 100n
vqr  qr 0 0.1
xr1  vdd_r1 vdd qr 0 sg13_lv_nmos w=0.15u l=0.25u
vm1  vdd vdd_r1 0
xr2  vdd_r2 vdd qr 0 sg13_lv_nmos w=0.15u l=0.35u
vm2  vdd vdd_r2 0
xr3  vdd_r3 vdd qr 0 sg13_lv_nmos w=0.30u l=0.25u
vm3  vdd vdd_r3 0
xr4  vdd_r4 vdd qr 0 sg13_lv_nmos w=0.30u l=0.35u
vm4  vdd vdd_r4 0
vin  vin 0 0
xn1  o1 vin 0 0 sg13_lv_nmos w=0.30u l=0.13u
xp1  o1 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn2  o2 vin 0 0 sg13_lv_nmos w=0.50u l=0.13u
xp2  o2 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn3  o3 vin 0 0 sg13_lv_nmos w=0.80u l=0.13u
xp3  o3 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn4  o4 vin 0 0 sg13_lv_nmos w=1.20u l=0.13u
xp4  o4 vin vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn5  o5 vin 0 0 sg13_lv_nmos w=0.80u l=0.13u
xp5  o5 vin vdd vdd sg13_lv_pmos w=0.15u l=0.30u
.control
op
let k = 1
while k <= 8
let vq = v(qa{$&k})
let vt = v(vdd) - vq
echo "pass_w{$&k}_v = $&vq"
let k = k + 1
end
let k = 1
while k <= 4
let ir = i(vm{$&k})*1e6
echo "iread_r{$&k}_ua = $&ir"
let k = k + 1
end
dc vin 0 1.32 2m
let half = v(vdd)[0]/2
let k = 1
while k <= 5
meas dc trip{$&k} when v(o{$&k})=half fall=1
let t = trip{$&k}
echo "trip_inv{$&k}_v = $&t"
let k = k + 1
end
.endc
.param vdd=1.32
.param vlp=0.84
.param vwwl=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
