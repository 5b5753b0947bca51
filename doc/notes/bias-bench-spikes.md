# Switching spikes read as bias overshoot

The first bias bench took the maximum of IR straight from the transient samples. When the assist latch switched, a spike of about 10 ps coupled into the IR node and the bench reported 156% overshoot, though the current itself never overshot.

The bench now averages IR over 0.1 us bins before it takes the final value, the 95% crossing and the overshoot.
