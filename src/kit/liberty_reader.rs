// ============================================================================
// kit/liberty_reader.rs : Liberty text as a tree of groups
// ============================================================================

use anyhow::{anyhow, bail, Result};

// ----------------------------------------------------------------------------
// Group tree
// ----------------------------------------------------------------------------

/// One attribute value or group argument; `line` is where it starts.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub text:   String,
    pub quoted: bool,
    pub line:   usize,
}

/// `name : value;` (simple) or `name(value, ...);` (complex).
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name:    String,
    pub values:  Vec<Value>,
    pub complex: bool,
    pub line:    usize,
}

/// `kind (args) { attributes children }`, in file order within each list.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind:       String,
    pub args:       Vec<Value>,
    pub attributes: Vec<Attribute>,
    pub children:   Vec<Group>,
    pub line:       usize,
}

impl Value {
    pub fn number(&self, what: &str) -> Result<f64> {
        parse_number(self.text.trim(), what, self.line)
    }

    /// Comma-separated numbers, as in index_1("0.01, 0.02").
    pub fn numbers(&self, what: &str) -> Result<Vec<f64>> {
        self.text.split(',').map(|item| parse_number(item.trim(), what, self.line)).collect()
    }
}

fn parse_number(text: &str, what: &str, line: usize) -> Result<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| anyhow!("line {line}: {what} value `{text}` is not a number"))
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(|value| value.text.as_str())
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.children.iter().filter(move |group| group.kind == kind)
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn attributes_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Attribute> + 'a {
        self.attributes.iter().filter(move |attribute| attribute.name == name)
    }

    pub fn required(&self, name: &str) -> Result<&Attribute> {
        self.attribute(name).ok_or_else(|| anyhow!("line {}: {} has no `{name}`", self.line, self.label()))
    }

    /// The single value of attribute `name`.
    pub fn value(&self, name: &str) -> Result<&Value> {
        let attribute = self.required(name)?;
        match attribute.values.as_slice() {
            [value] => Ok(value),
            _ => bail!("line {}: `{name}` takes one value, found {}", attribute.line, attribute.values.len()),
        }
    }

    pub fn text(&self, name: &str) -> Result<&str> {
        Ok(self.value(name)?.text.as_str())
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        self.value(name)?.number(name)
    }

    /// All numbers of a list attribute such as index_1.
    pub fn numbers(&self, name: &str) -> Result<Vec<f64>> {
        let mut numbers = Vec::new();
        for value in &self.required(name)?.values {
            numbers.extend(value.numbers(name)?);
        }
        Ok(numbers)
    }

    /// One row per value of a table attribute such as values.
    pub fn table(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        self.required(name)?.values.iter().map(|value| value.numbers(name)).collect()
    }

    fn label(&self) -> String {
        match self.name() {
            Some(name) => format!("{} `{name}`", self.kind),
            None => format!("{} group", self.kind),
        }
    }
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

/// Parses Liberty text holding one top-level group, normally `library`.
pub fn parse_liberty(text: &str) -> Result<Group> {
    parse_selected(text, Select::All)
}

/// How much to build: every group, the header before the first cell, one named cell, or
/// the named cells.
#[derive(Clone, Copy)]
pub(crate) enum Select<'a> {
    All,
    Header,
    Cell(&'a str),
    Cells(&'a [String]),
}

pub(crate) fn parse_selected(text: &str, select: Select) -> Result<Group> {
    let mut parser = Parser { lexer: Lexer { bytes: text.as_bytes(), text, at: 0, line: 1 }, peeked: None };

    let name = parser.next()?;
    if name.kind != Kind::Word {
        bail!("line {}: expected a group such as `library (name) {{`, found {}", name.line, name.shown());
    }
    parser.expect(b'(', "after the top-level group name")?;
    let args = parser.values(name.text)?;
    parser.expect(b'{', "to open the top-level group")?;

    let mut group = Group { kind: name.text.to_string(), args, attributes: Vec::new(), children: Vec::new(), line: name.line };
    let stopped = parser.body(&mut group, 0, select)?;
    if !stopped {
        let rest = parser.next()?;
        if rest.kind != Kind::End {
            bail!("line {}: {} after the end of {}", rest.line, rest.shown(), group.label());
        }
    }
    Ok(group)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Quoted,
    Punct(u8),
    End,
}

#[derive(Debug, Clone)]
struct Token<'a> {
    kind: Kind,
    text: &'a str,
    line: usize,
}

impl Token<'_> {
    fn is(&self, punct: u8) -> bool {
        self.kind == Kind::Punct(punct)
    }

    fn shown(&self) -> String {
        match self.kind {
            Kind::End => "end of file".to_string(),
            Kind::Quoted => format!("\"{}\"", self.text),
            _ => format!("`{}`", self.text),
        }
    }
}

struct Lexer<'a> {
    text:  &'a str,
    bytes: &'a [u8],
    at:    usize,
    line:  usize,
}

impl<'a> Lexer<'a> {
    fn next(&mut self) -> Result<Token<'a>> {
        self.skip_blank()?;
        let line = self.line;
        let start = self.at;
        let Some(&byte) = self.bytes.get(start) else {
            return Ok(Token { kind: Kind::End, text: "", line });
        };

        match byte {
            b'"' => {
                self.at += 1;
                loop {
                    match self.bytes.get(self.at) {
                        None => bail!("line {line}: quoted string is not closed"),
                        Some(b'"') => break,
                        Some(b'\\') if self.at + 1 < self.bytes.len() => self.at += 1,
                        _ => {}
                    }
                    if self.bytes[self.at] == b'\n' {
                        self.line += 1;
                    }
                    self.at += 1;
                }
                self.at += 1;
                Ok(Token { kind: Kind::Quoted, text: &self.text[start + 1..self.at - 1], line })
            }
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                self.at += 1;
                Ok(Token { kind: Kind::Punct(byte), text: &self.text[start..self.at], line })
            }
            _ => {
                while let Some(&byte) = self.bytes.get(self.at) {
                    let ends = byte.is_ascii_whitespace()
                        || matches!(byte, b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"' | b'\\')
                        || self.bytes[self.at..].starts_with(b"/*");
                    if ends {
                        break;
                    }
                    self.at += 1;
                }
                Ok(Token { kind: Kind::Word, text: &self.text[start..self.at], line })
            }
        }
    }

    /// Skips white space, comments and backslash line continuations.
    fn skip_blank(&mut self) -> Result<()> {
        loop {
            match self.bytes.get(self.at) {
                Some(b'\n') => {
                    self.line += 1;
                    self.at += 1;
                }
                Some(byte) if byte.is_ascii_whitespace() => self.at += 1,
                Some(b'/') if self.bytes.get(self.at + 1) == Some(&b'*') => {
                    let opened = self.line;
                    let close = self.text[self.at + 2..]
                        .find("*/")
                        .ok_or_else(|| anyhow!("line {opened}: comment is not closed"))?;
                    let end = self.at + 2 + close + 2;
                    self.line += self.text[self.at..end].matches('\n').count();
                    self.at = end;
                }
                Some(b'\\') => {
                    let mut next = self.at + 1;
                    while matches!(self.bytes.get(next), Some(b' ' | b'\t' | b'\r')) {
                        next += 1;
                    }
                    if self.bytes.get(next) != Some(&b'\n') {
                        bail!("line {}: backslash is not at the end of the line", self.line);
                    }
                    self.at = next;
                }
                _ => return Ok(()),
            }
        }
    }
}

struct Parser<'a> {
    lexer:  Lexer<'a>,
    peeked: Option<Token<'a>>,
}

impl<'a> Parser<'a> {
    fn next(&mut self) -> Result<Token<'a>> {
        match self.peeked.take() {
            Some(token) => Ok(token),
            None => self.lexer.next(),
        }
    }

    fn peek(&mut self) -> Result<&Token<'a>> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lexer.next()?);
        }
        Ok(self.peeked.as_ref().expect("token was just peeked"))
    }

    fn expect(&mut self, punct: u8, context: &str) -> Result<Token<'a>> {
        let token = self.next()?;
        if !token.is(punct) {
            bail!("line {}: expected `{}` {context}, found {}", token.line, punct as char, token.shown());
        }
        Ok(token)
    }

    /// Statements up to the closing brace of `group`; true when stopped at the first cell.
    fn body(&mut self, group: &mut Group, depth: usize, select: Select) -> Result<bool> {
        loop {
            let name = self.next()?;
            match name.kind {
                Kind::Punct(b'}') => return Ok(false),
                Kind::End => bail!(
                    "line {}: end of file inside {} opened at line {} (unbalanced braces)",
                    name.line,
                    group.label(),
                    group.line
                ),
                Kind::Word => {}
                _ => bail!("line {}: expected an attribute or group name, found {}", name.line, name.shown()),
            }

            let mark = self.next()?;
            match mark.kind {
                Kind::Punct(b':') => {
                    let value = self.simple_value(name.text)?;
                    group.attributes.push(Attribute {
                        name:    name.text.to_string(),
                        values:  vec![value],
                        complex: false,
                        line:    name.line,
                    });
                }
                Kind::Punct(b'(') => {
                    let args = self.values(name.text)?;
                    let after = self.next()?;
                    match after.kind {
                        Kind::Punct(b';') => group.attributes.push(Attribute {
                            name:    name.text.to_string(),
                            values:  args,
                            complex: true,
                            line:    name.line,
                        }),
                        Kind::Punct(b'{') => {
                            let mut child = Group {
                                kind:       name.text.to_string(),
                                args,
                                attributes: Vec::new(),
                                children:   Vec::new(),
                                line:       name.line,
                            };
                            if child.kind == "cell" {
                                if depth > 0 {
                                    bail!(
                                        "line {}: {} inside {} opened at line {} (a closing brace is missing)",
                                        child.line,
                                        child.label(),
                                        group.label(),
                                        group.line
                                    );
                                }
                                match select {
                                    Select::All => {}
                                    Select::Header => return Ok(true),
                                    Select::Cell(wanted) if child.name() == Some(wanted) => {}
                                    Select::Cells(wanted) if wanted.iter().any(|w| child.name() == Some(w.as_str())) => {}
                                    Select::Cell(_) | Select::Cells(_) => {
                                        self.skip(&child)?;
                                        continue;
                                    }
                                }
                            }
                            self.body(&mut child, depth + 1, select)?;
                            group.children.push(child);
                        }
                        _ => bail!(
                            "line {}: expected `;` or `{{` after `{}(...)`, found {}",
                            after.line,
                            name.text,
                            after.shown()
                        ),
                    }
                }
                _ => bail!(
                    "line {}: expected `:` or `(` after `{}`, found {}",
                    mark.line,
                    name.text,
                    mark.shown()
                ),
            }
        }
    }

    /// Value of `name : value ;`, where several bare words form one expression.
    fn simple_value(&mut self, name: &str) -> Result<Value> {
        let first = self.next()?;
        match first.kind {
            Kind::Quoted => {
                self.expect(b';', &format!("after the value of `{name}`"))?;
                Ok(Value { text: unescape(first.text), quoted: true, line: first.line })
            }
            Kind::Word => {
                let mut text = first.text.to_string();
                loop {
                    let token = self.next()?;
                    match token.kind {
                        Kind::Punct(b';') => break,
                        Kind::Word => {
                            text.push(' ');
                            text.push_str(token.text);
                        }
                        _ => bail!(
                            "line {}: expected `;` after the value of `{name}`, found {}",
                            token.line,
                            token.shown()
                        ),
                    }
                }
                Ok(Value { text, quoted: false, line: first.line })
            }
            _ => bail!("line {}: `{name}` has no value, found {}", first.line, first.shown()),
        }
    }

    /// Comma-separated values after `(`, through the closing `)`.
    fn values(&mut self, name: &str) -> Result<Vec<Value>> {
        let mut values = Vec::new();
        if self.peek()?.is(b')') {
            self.next()?;
            return Ok(values);
        }
        loop {
            let first = self.next()?;
            let mut value = match first.kind {
                Kind::Quoted => Value { text: unescape(first.text), quoted: true, line: first.line },
                Kind::Word => Value { text: first.text.to_string(), quoted: false, line: first.line },
                _ => bail!("line {}: expected a value in `{name}(...)`, found {}", first.line, first.shown()),
            };
            while !value.quoted && self.peek()?.kind == Kind::Word {
                value.text.push(' ');
                value.text.push_str(self.next()?.text);
            }
            values.push(value);

            let separator = self.next()?;
            match separator.kind {
                Kind::Punct(b',') => {}
                Kind::Punct(b')') => return Ok(values),
                _ => bail!(
                    "line {}: expected `,` or `)` in `{name}(...)`, found {}",
                    separator.line,
                    separator.shown()
                ),
            }
        }
    }

    /// Passes over the body of a group that is not wanted, still checking its braces.
    fn skip(&mut self, group: &Group) -> Result<()> {
        let mut depth = 1;
        while depth > 0 {
            let token = self.next()?;
            match token.kind {
                Kind::Punct(b'{') => depth += 1,
                Kind::Punct(b'}') => depth -= 1,
                Kind::End => bail!(
                    "line {}: end of file inside {} opened at line {} (unbalanced braces)",
                    token.line,
                    group.label(),
                    group.line
                ),
                Kind::Word if token.text == "cell" && self.peek()?.is(b'(') => {
                    // A nested cell means this one lost its closing brace.
                    bail!(
                        "line {}: cell inside {} opened at line {} (a closing brace is missing)",
                        token.line,
                        group.label(),
                        group.line
                    );
                }
                _ => {}
            }
        }
        Ok(())
    }
}

/// Drops backslash line continuations inside a quoted string.
fn unescape(text: &str) -> String {
    if !text.contains('\\') {
        return text.to_string();
    }
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(at) = rest.find('\\') {
        out.push_str(&rest[..at]);
        let after = rest[at + 1..].trim_start_matches([' ', '\t', '\r']);
        match after.strip_prefix('\n') {
            Some(next) => rest = next,
            None => {
                out.push('\\');
                rest = &rest[at + 1..];
            }
        }
    }
    out.push_str(rest);
    out
}
