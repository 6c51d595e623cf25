# Decoder clock tree to one buffer

# bypass the leaf buffers
# The tree builder always gives a root and two leaves. Fifteen registers in a 50 um core need only
# the root, and the second stage costs the transistor benches about a third of their time.
set block [ord::get_db_block]
set clock_net [[$block findBTerm clk] getNet]
foreach root_input [$clock_net getITerms] {
  set root [$root_input getInst]
  set tree_net [[$root findITerm X] getNet]
  foreach leaf_input [$tree_net getITerms] {
    set leaf [$leaf_input getInst]
    if {$leaf eq $root || ![string match *clkbuf* [[$leaf getMaster] getName]]} {
      continue
    }
    set leaf_net [[$leaf findITerm X] getNet]
    foreach sink [$leaf_net getITerms] {
      if {[$sink getInst] ne $leaf} {
        $sink disconnect
        $sink connect $tree_net
      }
    }
    puts "post_cts: bypassed [$leaf getName]"
    odb::dbInst_destroy $leaf
    odb::dbNet_destroy $leaf_net
  }
}
estimate_parasitics -placement
