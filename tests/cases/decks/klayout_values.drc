# KLayout deck of each output form: widths, spacings, enclosures, areas in um2 and um², no value, comments
li.width(0.17, euclidian).output("li.1", "li.1 : min. li width : 0.17um")
li.space(0.17, euclidian).output("li.3", "li.3 : min. li spacing outside or crossing areaid:ce : 0.17um")
licon.space(0.17, euclidian).output("licon.2", "licon.2: min. licon spacing in periphery : 0.17um")
m1.enclosing(mcon, 0.03, euclidian).output("m1.4", "m1.4 : min. m1 enclosure of mcon : 0.03um")
m1.enclosing(mcon, 0.001, euclidian).output("m1.4a", "m1.4a : min. m1 enclosure of mcon for specific cells : 0.001um")
li.with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um²")
m1.with_area(0..0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um2")
rectLICON.non_rectangles.output("licon.1", "licon.1 : licon should be rectangle")
in_cell6_m1.not(m1).output('m1.4a_a', 'm1.4a_a : mcon periph must be enclosed by met1 for specific cells')
m1.not_interacting(via).output("m1.x", "floating met1, must interact with via1")
# m1.space(0.14, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.14um")
if SRAM
  nsdm.space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
else
  nsdm.space(0.29, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.29um")
end
