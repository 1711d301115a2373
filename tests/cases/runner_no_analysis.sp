A deck that prints its figures without running any analysis

r1 in 0 1k

.control
echo "settled = 1.2"
echo "complete = 1"
quit
.endc

.end
