element_chain_tb
* ============================================================================
* element_chain_tb.sp   Delay of one NORA element in an open chain
* ============================================================================
.include benches/blocks/chain_fixture.sp

xe2 n1 p1 n2 p2 nb2 pb2 phase2 static nb5 pb5 en_n2 en_p2
+ precharge precharge_b enable enable_b vdd 0 nora_element

.end
