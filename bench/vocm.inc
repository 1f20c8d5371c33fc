* ------------------------------------------------------------------------------
* vocm.inc -- output common-mode reference for every bench
* ------------------------------------------------------------------------------
.param vocm = 0.69
