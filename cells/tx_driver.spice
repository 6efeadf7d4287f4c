* netlisted by xschem from cells/tx_driver.sch (make netlists), do not edit
.subckt tx_driver a pad vdd vss
*.PININFO a:I pad:O vdd:B vss:B
XM1 n1 a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XM2 n1 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC1 n1 vss cparasitic C=1f
XM3 n2 n1 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=4 m=1
XM4 n2 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XC2 n2 vss cparasitic C=3f
XM5 n3 n2 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XM6 n3 n2 vss vss sg13_lv_nmos w=25u l=0.13u ng=5 m=1
XC3 n3 vss cparasitic C=15f
XM7 drv n3 vdd vdd sg13_lv_pmos w=220u l=0.13u ng=40 m=1
XM8 drv n3 vss vss sg13_lv_nmos w=80u l=0.13u ng=20 m=1
XC4 drv vss cparasitic C=20f
XR1 pad drv vss rppd w=6e-6 l=0.66e-6 m=1 b=0
.ends
