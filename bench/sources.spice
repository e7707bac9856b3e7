* quiet-tally bench sources: sensor, references, supplies and clock

* sensor: current source with 1 nF and 100 MOhm, returned to vcm
.subckt qt_sensor vcm out iin=0
isens vcm out {iin}
rsens out vcm 100meg
csens out vcm 1n
.ends

* reference current source with its parallel resistance and capacitance to vcm
.subckt qt_reference vcm out iref=100n
iref vcm out {iref}
rref out vcm 1g
cref out vcm 2p
.ends
