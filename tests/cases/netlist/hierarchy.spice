* two inverters in a subcircuit hierarchy, with continuation lines, parameters and comments
.param wp = 2u

.subckt inv a y vdd vss wn=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp}
+ l = 0.13u ng=2 ; two fingers
.ends inv

.subckt chain in out vdd vss
x1 in mid vdd vss inv wn=0.5u
* default width
x2 mid out vdd vss inv
.ends chain
