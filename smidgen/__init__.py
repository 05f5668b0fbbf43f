"""SKY130 layout primitives and the sub-picoampere current front end."""
