# Analog layout primitives on open process kits
