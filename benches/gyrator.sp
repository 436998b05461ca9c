* Gyrator tank alone, high range, at half and twice the nominal bias currents

* NOMINAL BIAS CURRENTS
* From an operating point of the whole filter at typical, nominal ITUNE, high range and the default
* Q code (the centre bench's fixture with .op, extracted gyrator and ccii, schematic bias and trim):
* IB1 42.3 nA, IB2 56.4 nA, IB3 21.1 nA.
.param bias_scale=1 ib1_nominal=42.3n ib2_nominal=56.4n ib3_nominal=21.1n rmid=10k

* SUPPLY AND MID-RAIL
VDD VDD 0 {vdd}
VMIDSRC VMIDSRC 0 {vmid}
RMID VMIDSRC VMID {rmid}

* VREF as the bias block makes it: the mid-rail through about 8 MOhm into 4.1 pF.
RVREF VMID VREF 8meg
CVREF VREF 0 4.1p

* BIAS, SUNK FROM THE CONVEYORS
IIB1 IB1 0 {ib1_nominal*bias_scale}
IIB2 IB2 0 {ib2_nominal*bias_scale}
IIB3 IB3 0 {ib3_nominal*bias_scale}

* GYRATOR AND TANK
XGYRATOR VDD 0 VMID VREF T IB1 IB2 gyrator
XC2_0 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_1 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_2 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_3 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_4 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_5 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_6 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_7 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_8 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_9 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_10 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_11 T 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* SOURCE
RSOURCE T VMID 10meg
CSOURCE T 0 2p
IIN VMID T dc 0 ac 1

* CCII3 AND OUTPUT LOAD
XCCII3 VDD 0 VREF T OUT IB3 ccii
VOUT OUT OUTLOAD 0
RLOAD OUTLOAD VMID 100k
CLOAD OUTLOAD VMID 1p

.control
* Every bias current scales together, as ITUNE scales them in the filter.
foreach multiple 0.5 2
  alterparam bias_scale=$multiple
  reset
  let start = 40e3*$multiple/3
  let stop = 40e3*$multiple*3
  ac dec 400 $&start $&stop
  let gain = mag(i(vout))
  let slope = deriv(gain)
  meas ac f0 when slope=0 fall=1
  let f0_khz = f0/1000
  if $multiple lt 1
    echo bottom_khz = $&f0_khz
  else
    echo top_khz = $&f0_khz
  end
end
.endc
.end
