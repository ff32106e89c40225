# encoding: utf-8
# ---------------------------------------------------------------------------
# template_values.rb: every template value as the layout code read it
# ---------------------------------------------------------------------------

require_relative "../../layout/template"

Perivolt::Template::DATA.used.sort.each do |key, value|
  kind = case value
         when Array   then value.all? { |item| item.is_a?(Float) } ? "numbers" : "words"
         when Float   then "number"
         when Integer then "integer"
         else "text"
         end
  puts "#{key} #{kind} #{Array(value).join(" ")}"
end
