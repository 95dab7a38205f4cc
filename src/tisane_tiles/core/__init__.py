# Triplet core layout
