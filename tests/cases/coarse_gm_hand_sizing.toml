# hand sizing, worked in doc/coarse_gm.rst from ngspice operating points
name = "coarse_gm"

[tail]
w = 20.0
l = 2.0
instances = 2

[input]
w = 8.0
l = 1.0
instances = 2

[load]
w = 8.0
l = 2.0
instances = 2

[reference]
iref_ua = 10.0
tail_ua = 50.0
w = 8.0
l = 2.0
mr_units = 2
mb_units = 5
md_instances = 1

[bias_cell]
iref_ua = 10.0
w = 8.0
l = 2.0
mr_units = 2
mb_units = 5
sink_w = 20.0
sink_l = 2.0
mn_instances = 1
ms_instances = 1
