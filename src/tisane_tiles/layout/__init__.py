# Placement and wiring
