* two-level netlist for the flattener
.subckt leaf A Y HI LO
XP Y A HI HI sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A LO LO sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ inline comment
XH Y A LO LO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends
.subckt mid IN OUT HI LO
x1 IN n1 HI LO leaf
x2 n1 OUT
+ HI 0 leaf
.ends
xdut in out vddh vx mid
xrig out load vddh vx leaf
.control
x_not_an_instance a b c
.endc
.end
