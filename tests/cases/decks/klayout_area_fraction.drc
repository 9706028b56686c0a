# KLayout deck with an area half a square nanometre past whole nm^2 on line 3
li.width(0.17, euclidian).output("li.1", "li.1 : min. li width : 0.17um")
li.with_area(nil, 0.0000005).output("li.6", "li.6 : min. li area : 0.0000005um²")
