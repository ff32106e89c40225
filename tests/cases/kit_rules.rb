# encoding: utf-8
# ---------------------------------------------------------------------------
# kit_rules.rb: rule values that the layout code reads from the kit
# ---------------------------------------------------------------------------

require_relative "../../layout/kit"
require_relative "expect"

kit = Perivolt::Kit

# rules by the kit's names
%w[grid Act_b Cnt_a V1_a Vn_a].each { |name| puts "#{name} #{kit.rule(name)}" }
expect_raise("rule Act.b") { kit.rule("Act.b") }
expect_raise("rule nokit_a") { kit.rule("nokit_a") }

# constants, two of them the greater of two rules
%w[GRID PSD_ENCLOSE CONT_SIZE VIA1_SIZE VIA2_SIZE ACTIV_SPACE VIA_ENDCAP].each do |name|
  puts "#{name} #{kit.const_get(name)}"
end
