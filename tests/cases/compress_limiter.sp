* compress template: the soft limiter between 50 ohm ports, with dummy supply loads
.param amp=0
vrf rfsrc 0 dc 0 ac 1 sin(0 {amp} 60g)
rsrc rfsrc rfin 50
xlim rfin rfout compress_limiter
rload rfout 0 50
vvcc vcc 0 dc {vdd}
rcc vcc 0 200
vvddl vddl 0 dc {vddl}
rddl vddl 0 1k
