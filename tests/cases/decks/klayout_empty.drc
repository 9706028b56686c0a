# KLayout deck with layers and no output at all
li = source.input(67, 20)
m1 = source.input(68, 20)
