* Channel bench setup

.include ../circuits/channel.spice
.include fixture.spice
