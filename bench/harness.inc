* the hookup for runs from the DC point, which measure the settled oscillation and not its start

.include hookup.inc

.param held=1
.include start.inc
