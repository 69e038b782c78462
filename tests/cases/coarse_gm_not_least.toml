# the sized optimum with ten MB units, 50 uA a tail: feasible, but its neighbour of nine MB units is smaller and feasible too
name = "coarse_gm"

[tail]
w = 20.0
l = 2.0
instances = 2

[input]
w = 4.0
l = 0.5
instances = 2

[load]
w = 4.0
l = 2.0
instances = 2

[reference]
iref_ua = 10.0
tail_ua = 50.0
w = 16.0
l = 4.0
mr_units = 1
mb_units = 10
md_instances = 4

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
