* standoff: resistance from each upper base to the rails, awake and asleep
.include ../cells/sikpa.sp

.include supplies.inc
ven en 0 {vddl}
xbuf_cb cb_en en vddl 0 sg13g2_buf_1
xbuf_bias bias_en en vddl 0 sg13g2_buf_1
xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa
rp1 rfin 0 50
rp2 rfout 0 50

* 1 A into each upper base in turn; at 1 Hz its voltage is the DC path resistance in ohms
iprobe1 0 xdut.vcb1 dc 0 ac 1
iprobe2 0 xdut.xcore.vcb2 dc 0 ac 0

.control
op
ac lin 1 1 1
let awake1 = mag(v(xdut.vcb1))
set awake1 = "$&awake1"
alter iprobe1 acmag=0
alter iprobe2 acmag=1
ac lin 1 1 1
let awake2 = mag(v(xdut.xcore.vcb2))
set awake2 = "$&awake2"
ac lin 1 60g 60g
let rf_awake2 = mag(v(xdut.xcore.vcb2))
set rf_awake2 = "$&rf_awake2"
alter iprobe1 acmag=1
alter iprobe2 acmag=0
ac lin 1 60g 60g
let rf_awake1 = mag(v(xdut.vcb1))
set rf_awake1 = "$&rf_awake1"

alter ven dc=0
op
ac lin 1 1 1
let asleep1 = mag(v(xdut.vcb1))
set asleep1 = "$&asleep1"
alter iprobe1 acmag=0
alter iprobe2 acmag=1
ac lin 1 1 1
let asleep2 = mag(v(xdut.xcore.vcb2))
set asleep2 = "$&asleep2"

let path = vector(4)
let path[0] = $awake1
let path[1] = $awake2
let path[2] = $asleep1
let path[3] = $asleep2
let base_path_max_kohm = vecmax(path)/1000
let awake1 = $awake1
let awake2 = $awake2
let asleep1 = $asleep1
let asleep2 = $asleep2
let rf_awake1 = $rf_awake1
let rf_awake2 = $rf_awake2
print awake1 awake2 asleep1 asleep2 rf_awake1 rf_awake2 base_path_max_kohm
.endc
