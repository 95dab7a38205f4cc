# Sizing study of the triplet core
