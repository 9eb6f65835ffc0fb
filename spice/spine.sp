* four-level clock spine from the clock switch to the tile clock pin

.subckt spine_segment near far vss
c_near near vss 'cspine/2*cscale'
r_wire near far 'rspine*rscale'
c_far far vss 'cspine/2*cscale'
.ends

.subckt spine in out vdd_spine vss
* level 1
* Only one branch of each fan-out continues. The other is one spine_buffer
* driving a lumped segment load, which gives the input load of a branch
* without the subtree behind it.
x_level1 in level1 vdd_spine vss spine_buffer
x_wire1 level1 tap2 vss spine_segment
x_branch2 tap2 branch2 vdd_spine vss spine_buffer
c_branch2 branch2 vss 'cspine*cscale'

* level 2
x_level2 tap2 level2 vdd_spine vss spine_buffer
x_wire2 level2 tap3 vss spine_segment
x_branch3 tap3 branch3 vdd_spine vss spine_buffer
c_branch3 branch3 vss 'cspine*cscale'

* level 3
x_level3 tap3 level3 vdd_spine vss spine_buffer
x_wire3 level3 tap4 vss spine_segment
x_branch4 tap4 branch4 vdd_spine vss spine_buffer
c_branch4 branch4 vss 'cspine*cscale'

* level 4 into the tile clock pin
x_level4 tap4 level4 vdd_spine vss spine_buffer
x_wire4 level4 out vss spine_segment
c_tile out vss '20f*cscale'
.ends
