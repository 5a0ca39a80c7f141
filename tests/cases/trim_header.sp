* stand-in corner header
.param vddd=1.2
