# KLayout deck with an output call of one argument on line 3
li.width(0.17, euclidian).output("li.1", "li.1 : min. li width : 0.17um")
li.space(0.17, euclidian).output("li.3")
