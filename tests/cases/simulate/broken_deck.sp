* Follower figures printed beside an element of no model
V1 1 0 1
R1 1 0 1k
Qbad 1 2 3 nokit_model
.control
op
echo "error_mv = 1"
echo "vos_0v2_mv = 0.1"
echo "vos_0v9_mv = 0.2"
echo "vos_1v6_mv = 0.3"
.endc
.end
