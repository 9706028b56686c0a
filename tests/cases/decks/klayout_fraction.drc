# KLayout deck with a value half a nanometre past the nm grid on line 3
li.width(0.17, euclidian).output("li.1", "li.1 : min. li width : 0.17um")
m1.enclosing(mcon, 0.0005, euclidian).output("m1.4a", "m1.4a : min. m1 enclosure of mcon : 0.0005um")
