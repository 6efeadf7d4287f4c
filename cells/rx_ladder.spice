* netlisted by xschem from cells/rx_ladder.sch (make netlists), do not edit
.subckt rx_ladder vdd vss lo mid hi
*.PININFO vdd:B vss:B lo:O mid:O hi:O
XRtop[5] vdd top[4] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRtop[4] top[4] top[3] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRtop[3] top[3] top[2] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRtop[2] top[2] top[1] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRtop[1] top[1] top[0] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRtop[0] top[0] hi vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[13] hi upper[12] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[12] upper[12] upper[11] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[11] upper[11] upper[10] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[10] upper[10] upper[9] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[9] upper[9] upper[8] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[8] upper[8] upper[7] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[7] upper[7] upper[6] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[6] upper[6] upper[5] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[5] upper[5] upper[4] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[4] upper[4] upper[3] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[3] upper[3] upper[2] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[2] upper[2] upper[1] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[1] upper[1] upper[0] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRupper[0] upper[0] mid vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[13] mid lower[12] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[12] lower[12] lower[11] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[11] lower[11] lower[10] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[10] lower[10] lower[9] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[9] lower[9] lower[8] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[8] lower[8] lower[7] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[7] lower[7] lower[6] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[6] lower[6] lower[5] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[5] lower[5] lower[4] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[4] lower[4] lower[3] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[3] lower[3] lower[2] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[2] lower[2] lower[1] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[1] lower[1] lower[0] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRlower[0] lower[0] lo vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRbottom[5] lo bottom[4] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRbottom[4] bottom[4] bottom[3] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRbottom[3] bottom[3] bottom[2] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRbottom[2] bottom[2] bottom[1] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRbottom[1] bottom[1] bottom[0] vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XRbottom[0] bottom[0] vss vss rppd w=1e-6 l=1.66e-6 m=1 b=0
XChi hi vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
XCmid mid vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
XClo lo vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
.ends
