# Recorded attempts

Each file here records the attempts at one row that was missed, with the run that gave each
figure. A run is `signoff run signoff/zinshm.toml` on the commit named, on the schematic, unless the
entry says otherwise.
