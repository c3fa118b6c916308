# hand-written limits test case: an out_of_reach list that names one record twice
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "delay_1mv"
figure = "delay.delay_ns"
max = 1.5
out_of_reach = ["doc/a.md", "doc/b.md", "doc/a.md"]
