# encoding: utf-8
# ---------------------------------------------------------------------------
# template_read.rb: one typed read from a template data file
# ---------------------------------------------------------------------------

require_relative "../../layout/template"

begin
  data = Perivolt::Template::Data.read($path)
  puts "#{$key}: #{data.public_send($kind, $key).inspect}"
rescue Perivolt::Template::DataError => error
  puts "#{$key}: refused (#{error.message})"
end
