Deck that includes a bench file that does not exist

.include $ROOT/benches/no_such_file.spice
.end
