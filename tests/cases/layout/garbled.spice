* garbled
C0 vgp vss many
