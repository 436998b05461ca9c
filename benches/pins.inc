* Logic pins of the filter, each through 1 kOhm with a ramp from 0 V

* NORMAL OPERATION
* Enabled, unmuted, calibration off, trim at the code whose scale is nearest 1. EN starts at its
* level, so a transient starts from the enabled operating point; a power-up bench sets en_start=0.
.param range_level={vdd} q1_level={vdd} q0_level=0 logic_edge=1u
.param en_level={vdd} en_start={en_level} mute_level=0 cal_level=0 drvp_level=0 drvn_level=0 az_level=0 strobe_level=0 half_level=0
.param trim_code=55

* STATIC PINS
VRANGE RANGEDRV 0 dc {range_level} pwl(0 0 {logic_edge} {range_level})
RRANGE RANGEDRV RANGE 1k
VQ1 Q1DRV 0 dc {q1_level} pwl(0 0 {logic_edge} {q1_level})
RQ1 Q1DRV Q1 1k
VQ0 Q0DRV 0 dc {q0_level} pwl(0 0 {logic_edge} {q0_level})
RQ0 Q0DRV Q0 1k
VEN ENDRV 0 dc {en_level} pwl(0 {en_start} {logic_edge} {en_level})
REN ENDRV EN 1k

* TUNER PINS
VMUTE MUTEDRV 0 dc {mute_level} pwl(0 0 {logic_edge} {mute_level})
RMUTE MUTEDRV MUTE 1k
VCAL CALDRV 0 dc {cal_level} pwl(0 0 {logic_edge} {cal_level})
RCAL CALDRV CAL 1k
VDRVP DRVPDRV 0 dc {drvp_level} pwl(0 0 {logic_edge} {drvp_level})
RDRVP DRVPDRV DRVP 1k
VDRVN DRVNDRV 0 dc {drvn_level} pwl(0 0 {logic_edge} {drvn_level})
RDRVN DRVNDRV DRVN 1k
VAZ AZDRV 0 dc {az_level} pwl(0 0 {logic_edge} {az_level})
RAZ AZDRV AZ 1k
VSTROBE STROBEDRV 0 dc {strobe_level} pwl(0 0 {logic_edge} {strobe_level})
RSTROBE STROBEDRV STROBE 1k
VHALF HALFDRV 0 dc {half_level} pwl(0 0 {logic_edge} {half_level})
RHALF HALFDRV HALF 1k

* TRIM CODE, T6 THE MSB
.param t6_level={vdd*(floor(trim_code/64)-2*floor(trim_code/128))}
.param t5_level={vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
.param t4_level={vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
.param t3_level={vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
.param t2_level={vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
.param t1_level={vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
.param t0_level={vdd*(trim_code-2*floor(trim_code/2))}
VT6 T6DRV 0 dc {t6_level} pwl(0 0 {logic_edge} {t6_level})
RT6 T6DRV T6 1k
VT5 T5DRV 0 dc {t5_level} pwl(0 0 {logic_edge} {t5_level})
RT5 T5DRV T5 1k
VT4 T4DRV 0 dc {t4_level} pwl(0 0 {logic_edge} {t4_level})
RT4 T4DRV T4 1k
VT3 T3DRV 0 dc {t3_level} pwl(0 0 {logic_edge} {t3_level})
RT3 T3DRV T3 1k
VT2 T2DRV 0 dc {t2_level} pwl(0 0 {logic_edge} {t2_level})
RT2 T2DRV T2 1k
VT1 T1DRV 0 dc {t1_level} pwl(0 0 {logic_edge} {t1_level})
RT1 T1DRV T1 1k
VT0 T0DRV 0 dc {t0_level} pwl(0 0 {logic_edge} {t0_level})
RT0 T0DRV T0 1k
