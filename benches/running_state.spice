* vtref running state, read by the dc bench and every study
* Node sets near the running reference at tt, 27 C. Without them an operating
* point can land on the dead state, or on a non-physical one in which the kit's
* xhigh_po voltage coefficient turns a unit of the string negative. With the block
* grouped into cells, the op at ss_cold, 125 C, 1.2 V under sign-off's ngspice
* settings landed there until t0 and t15 were set as well.
.nodeset v(xdut.a)={vdd-0.57} v(xdut.s1)={vdd-0.19} v(xdut.s2)={vdd-0.19} v(xdut.s3)={vdd-0.19}
+ v(xdut.s7)={vdd-0.19} v(xdut.g)=0.41 v(xdut.n1d)=0.12 v(xdut.n2d)=0.2 v(xdut.src2)=0.066
+ v(xdut.vcn)=0.63 v(xdut.rn0)=0.2 v(xdut.su)=0 v(xdut.n3)=0.4 v(xdut.t0)=0.55
+ v(xdut.t15)=0.62 v(xdut.t31)=0.7
