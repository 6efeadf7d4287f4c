* netlisted by xschem from cells/pad_esd.sch (make netlists), do not edit
.subckt pad_esd pad core vdd vss
*.PININFO pad:B core:B vdd:B vss:B
XX1 pad bondpad size=80u shape=0 padtype=0
XC1 pad vss cparasitic C=148f
XD1 vdd pad vss diodevdd_2kv m=1
XD2 vdd pad vss diodevss_2kv m=1
R1 core pad 0.2 m=1
.ends
