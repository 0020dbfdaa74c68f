* Kit settings for the block benches
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1

* Find the kit's library under PDK_ROOT
setcs sourcepath = ( $sourcepath $PDK_ROOT/sky130A/libs.tech/combined )
