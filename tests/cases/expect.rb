# encoding: utf-8
# ---------------------------------------------------------------------------
# expect.rb: accepted or refused, for the Ruby case scripts
# ---------------------------------------------------------------------------

def expect_raise(label)
  yield
  puts "#{label}: accepted"
rescue StandardError => error
  puts "#{label}: refused (#{error.class})"
end
