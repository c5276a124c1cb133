* Trim string stand-in

* The threshold bench drives the trim buffer from this source in place of
* the 256-unit string and its 510-switch tree. The tap is the string's
* fraction of VDD for the code on TRIM[7:0], behind the string's output
* resistance at that code.
.subckt trim_string VDD VSS TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP
+ low=0.0752 span=0.2945 unit_ohm=1380 low_ohm=90k high_ohm=754k switch_ohm=23k
bcode code VSS v = 128*(v(TRIM7,VSS) > v(VDD,VSS)/2) + 64*(v(TRIM6,VSS) > v(VDD,VSS)/2)
+ + 32*(v(TRIM5,VSS) > v(VDD,VSS)/2) + 16*(v(TRIM4,VSS) > v(VDD,VSS)/2)
+ + 8*(v(TRIM3,VSS) > v(VDD,VSS)/2) + 4*(v(TRIM2,VSS) > v(VDD,VSS)/2)
+ + 2*(v(TRIM1,VSS) > v(VDD,VSS)/2) + (v(TRIM0,VSS) > v(VDD,VSS)/2)
btap tap_ideal VSS v = v(VDD,VSS) * ({low} + {span} * v(code,VSS) / 255)
brout tap_ideal TAP i = v(tap_ideal,TAP) / ({switch_ohm} + ({low_ohm} + {unit_ohm} * v(code,VSS))
+ * ({high_ohm} + {unit_ohm} * (255 - v(code,VSS))) / ({low_ohm} + {high_ohm} + 255 * {unit_ohm}))
.ends trim_string
