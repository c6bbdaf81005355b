* ORADET power-up state of the whole circuit
* The values that a real power-up leaves on nodes whose operating point could
* differ, given to the operating point as initial conditions. Use .ic, never
* uic, which would skip the operating point of every other node. Include it
* in a deck that instantiates oradet_system as X1.

* The MSB section of C_CDL is out at reset behind two off pfets, so a power-up
* leaves it at 0 V while the operating point would charge it to the filter
* node.
.ic v(x1.xana.xcap.cs3)=0

* Reset holds every release line high through a power-up, so each hold latch
* is clear and its segment fully on when reset is released. At the operating
* point the logic's outputs are still low and a latch may take either state;
* one found set leaves its segment ramping on for some 200 ns after the first
* clock edges.
.ic v(x1.xana.xdrv.held0)=0 v(x1.xana.xdrv.held1)=0 v(x1.xana.xdrv.held2)=0
+ v(x1.xana.xdrv.held3)=0 v(x1.xana.xdrv.held4)=0 v(x1.xana.xdrv.held5)=0
+ v(x1.xana.xdrv.held6)=0
