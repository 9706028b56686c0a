# KLayout deck whose only output states no value
rectLICON.non_rectangles.output("licon.1", "licon.1 : licon should be rectangle")
