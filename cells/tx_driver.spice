* netlisted by xschem from cells/tx_driver.sch (make netlists), do not edit
.subckt tx_driver a en pad vdd vss
*.PININFO a:I en:I pad:O vdd:B vss:B
XM1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 n1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM4 n1 a vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XC1 n1 vss cparasitic C=1f
XM5 x n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 m=1
XM6 x n1 vss vss sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1
XC2 x vss cparasitic C=4f
XM7 gp x vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XM8 gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 gp x gps vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM10 gps en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XC3 gp vss cparasitic C=8f
XM11 gn x vss vss sg13_lv_nmos w=12u l=0.13u ng=3 m=1
XM12 gn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM13 gn x gns vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XM14 gns enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XC4 gn vss cparasitic C=6f
XM15 drv gp pullup_source vdd sg13_lv_pmos w=260u l=0.13u ng=48 m=1
XM16 drv gn pulldown_source vss sg13_lv_nmos w=95u l=0.13u ng=24 m=1
XC5 drv vss cparasitic C=20f
XR1 pad drv vss rppd w=6e-6 l=0.62e-6 m=1 b=0
XM17 pullup_source enb vdd vdd sg13_lv_pmos w=880u l=0.13u ng=160 m=1
XM18 pulldown_source en vss vss sg13_lv_nmos w=320u l=0.13u ng=80 m=1
XM19 pullup_source enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM20 pulldown_source en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
