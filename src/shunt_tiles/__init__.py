"""SKY130 thick-oxide layout tiles and the blocks built from them."""
