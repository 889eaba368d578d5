# Liberty's names of the tables that the kit writes
DELAY = ("cell_rise", "cell_fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the delay and transition table of each output edge; an arc holds both of an edge or neither
PAIRS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
