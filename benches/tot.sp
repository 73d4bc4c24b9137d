* ingtot TOT, time walk and output edges against photoelectrons

.include channel.inc
.include threshold.inc

* One run at each count, threshold held
.control
set prefix = tot
set counts = ( 1 2 5 10 20 50 )
set stop = 600n
.endc
.include model_counts.inc
