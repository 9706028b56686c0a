# KLayout deck with a value written with a comma on line 4
li.width(0.17, euclidian).output("li.1", "li.1 : min. li width : 0.17um")

li.space(0.17, euclidian).output("li.3", "li.3 : min. li spacing : 0,17um")
